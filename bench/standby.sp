kinrx supply current with EN low
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
.param rate=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
* ATT_ON stays low with EN low, so RANGE moves the current by a few nA of logic leakage only
vrange range 0 {vdd}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_low
rantp ant_p 0 50
rantn ant_n 0 50
xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx
xload bbi_p bbi_n bbq_p bbq_n bb_load

.control
* At ss and -40 C the operating point with EN low does not converge from scratch, so EN is swept
* down from VDD and each point starts from the last.
op
let top = v(vdd)
let step = top / 24
dc ven $&top 0 -$&step
let idd = -i(vdd)
let idd_off_ua = idd[length(idd) - 1] * 1e6
print idd_off_ua
.endc
.end
