kinrx differential S11 at the antenna, high range, -50 dBm tone at frf, LO 10 MHz below it
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
.param rate=0

.param frf=2.44e9 fif=10e6 emf=2.828e-3
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_quad flo={frf-fif}
xrf ant_p ant_n emf_p emf_n rf_source frf={frf} emf={emf}
xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx
xload bbi_p bbi_n bbq_p bbq_n bb_load

.meas tran frf_hz param='frf'

.control
save v(ant_p) v(ant_n) v(emf_p) v(emf_n)
tran 5p 120n
wrdata waves.txt v(ant_p,ant_n) v(emf_p,emf_n)
.endc
.end
