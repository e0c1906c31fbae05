* In-channel stimulus of the compression runs: low range, a tone {fin} above the LO at the
* available power {level} in dBm, both of which the deck defines.

.param flo=2.44e9
* EMF = 2 sqrt(2 x 100 ohm x P)
.param emf={2*sqrt(200*1e-3*pow(10,level/10))}
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 0
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_quad flo={flo}
xrf ant_p ant_n emf_p emf_n rf_source frf={flo+fin} emf={emf}
xload bbi_p bbi_n bbq_p bbq_n bb_load
