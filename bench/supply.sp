kinrx supply current and switch DC current, LO running, no tone
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
.param rate=0

.param flo=2.44e9
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_quad flo={flo}
rantp ant_p 0 50
rantn ant_n 0 50
xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx
xload bbi_p bbi_n bbq_p bbq_n bb_load

* Series resistor probe: zero in the transient, a unit current through both legs in .ac
irsp 0 xdut.xcore.legp dc 0 ac 1
irsn xdut.xcore.legn 0 dc 0 ac 1

.meas tran lo_period param='1/flo'

.control
* The LO starts low, so every switch is off and the probe current flows through both series
* resistors and the secondary. A device parameter would not survive extraction.
ac lin 1 100k 100k
let r_series_p_ohm = real(v(xdut.xcore.legp) - v(xdut.rf_p))
let r_series_n_ohm = real(v(xdut.rf_n) - v(xdut.xcore.legn))
print r_series_p_ohm r_series_n_ohm

save v(xdut.rf_p) v(xdut.xcore.legp) v(xdut.rf_n) v(xdut.xcore.legn) v(lo_0) v(lo_90) v(lo_180) v(lo_270)
save i(vdd) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
tran 5p 60n
wrdata switches.txt v(xdut.rf_p,xdut.xcore.legp) v(xdut.rf_n,xdut.xcore.legn) v(lo_0) v(lo_90) v(lo_180) v(lo_270)
meas tran idd_avg avg i(vdd) from=20n to=60n
let idd_ma = -idd_avg*1e3
print idd_ma
let ocm_i_v = (v(bbi_p)[length(v(bbi_p))-1] + v(bbi_n)[length(v(bbi_n))-1])/2
let ocm_q_v = (v(bbq_p)[length(v(bbq_p))-1] + v(bbq_n)[length(v(bbq_n))-1])/2
print ocm_i_v ocm_q_v
.endc
.end
