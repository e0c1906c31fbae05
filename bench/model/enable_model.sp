kinrx behavioural model, start-up with the LO low and EN rising after the supply
.include ../lib/stimulus.sp
.include kinrx_fit.mod

.param release=0.5u

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {release} 0 {release+10n} {vdd})
vrange range 0 {vdd}
vrate rate 0 0
xlo lo_0 lo_90 lo_180 lo_270 lo_low
xant ant_p ant_n emf_p emf_n rf_source frf=2.45g emf=0
ndut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx_fit
xload bbi_p bbi_n bbq_p bbq_n bb_load

.meas tran release_s param='release+5n'

.control
pre_osdi kinrx.osdi
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
tran 2n 12u
wrdata enable.txt v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
.endc
.end
