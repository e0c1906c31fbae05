* Linearity stimulus: supply, controls, LO and output loads as in the conversion stimulus, and two
* tones a and b from the 100 ohm source. The deck's tones.sp sets range_high, rate, each tone's
* offset from the LO (negative below it) and available power in dBm, and the ramp.

.param flo=2.44e9
* EMF = 2 sqrt(2 x 100 ohm x P); a tone below -200 dBm is left out
.param emf_a={level_a > -200 ? 2*sqrt(200*1e-3*pow(10,level_a/10)) : 0}
.param emf_b={level_b > -200 ? 2*sqrt(200*1e-3*pow(10,level_b/10)) : 0}
.param freq_a={flo+offset_a} freq_b={flo+offset_b}
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {range_high*vdd}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_quad flo={flo}
xload bbi_p bbi_n bbq_p bbq_n bb_load

* Both EMFs in series in each leg behind the same 50 ohm a side. They rise on a raised cosine over
* the ramp, so a large tone does not kick the baseband pole far beyond the window's start.
bpa emf_p tone_p v={emf_a/2}*(time < {ramp} ? 0.5*(1-cos(pi*time/{ramp})) : 1)*sin(2*pi*{freq_a}*time)
bpb tone_p 0 v={emf_b/2}*(time < {ramp} ? 0.5*(1-cos(pi*time/{ramp})) : 1)*sin(2*pi*{freq_b}*time)
bna emf_n tone_n v={-emf_a/2}*(time < {ramp} ? 0.5*(1-cos(pi*time/{ramp})) : 1)*sin(2*pi*{freq_a}*time)
bnb tone_n 0 v={-emf_b/2}*(time < {ramp} ? 0.5*(1-cos(pi*time/{ramp})) : 1)*sin(2*pi*{freq_b}*time)
rp emf_p ant_p 50
rn emf_n ant_n 50
