* Channel stimulus: supply, controls, LO and output loads as in the conversion stimulus, and two
* -50 dBm tones ftone1 and ftone2 above the LO from the 100 ohm source. The deck sets range_high,
* the tones and the stop time tstop.

.param flo=2.44e9 emf=2.828e-3
* reltol 1e-3 was checked on the conversion stimulus only (0.016 dB of gain, half the run time)
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {range_high*vdd}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_quad flo={flo}
xload bbi_p bbi_n bbq_p bbq_n bb_load

* Both EMFs in series in each leg, each as rf_source draws one, behind the same 50 ohm a side
vp1 emf_p tone_p sin(0 {emf/2} {flo+ftone1})
vp2 tone_p 0 sin(0 {emf/2} {flo+ftone2})
vn1 emf_n tone_n sin(0 {-emf/2} {flo+ftone1})
vn2 tone_n 0 sin(0 {-emf/2} {flo+ftone2})
rp emf_p ant_p 50
rn emf_n ant_n 50
