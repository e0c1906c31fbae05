kinrx supply current with EN low, LO running
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp

.param flo=2.44e9
* Every LO edge pulls a spike of about 30 uA through VDD. At reltol=1e-4 the charge error of
* those spikes reads as 0.13 uA of extra average current at typ, so the tolerances are tightened.
.option method=gear reltol=1e-5 chgtol=1e-17

vdd vdd 0 {vdd}
ven en 0 0
* ATT_ON stays low with EN low, so RANGE moves the current by a few nA of logic leakage only
vrange range 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_quad flo={flo}
rantp ant_p 0 50
rantn ant_n 0 50
xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx
xload bbi_p bbi_n bbq_p bbq_n bb_load

.control
save i(vdd)
tran 5p 4.52n
* nine whole LO periods after the first two
meas tran idd_avg avg i(vdd) from=0.8197n to=4.5082n
let idd_off_ua = -idd_avg*1e6
print idd_off_ua
.endc
.end
