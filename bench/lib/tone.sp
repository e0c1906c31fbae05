* Conversion stimulus: supply, controls, LO, a -50 dBm tone 10 MHz above the LO, output loads.
* The model bench drives the behavioural model with this same file.

.param flo=2.44e9 fif=10e6 emf=2.828e-3
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_quad flo={flo}
xrf ant_p ant_n emf_p emf_n rf_source frf={flo+fif} emf={emf}
xload bbi_p bbi_n bbq_p bbq_n bb_load
