kinrx I and Q transimpedance balance at 10 MHz, switches off
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
.param rate=0

.param flo=2.44e9 fif=10e6 emf=2.828e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_low
xrf ant_p ant_n emf_p emf_n rf_source frf={flo+fif} emf={emf}
xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx
xload bbi_p bbi_n bbq_p bbq_n bb_load

* Differential unit current into each pair of virtual grounds, as in the conversion bench
iinjip 0 xdut.xcore.ifi_p dc 0 ac 1
iinjin xdut.xcore.ifi_n 0 dc 0 ac 1
iinjqp 0 xdut.xcore.ifq_p dc 0 ac 1
iinjqn xdut.xcore.ifq_n 0 dc 0 ac 1

.control
ac lin 1 10meg 10meg
unset units
let zt_ratio = v(bbi_p,bbi_n)/v(bbq_p,bbq_n)
let zt_phase_diff_deg = 180/pi*phase(zt_ratio)
let zt_gain_diff_db = db(zt_ratio)
print zt_phase_diff_deg zt_gain_diff_db
.endc
.end
