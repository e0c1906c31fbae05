kinrx range step, both ranges in one deck, -50 dBm tone 10 MHz above the LO
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
.include lib/tone.sp
.param rate=0

xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx

iinjip 0 xdut.xcore.ifi_p dc 0 ac 1
iinjin xdut.xcore.ifi_n 0 dc 0 ac 1
iinjqp 0 xdut.xcore.ifq_p dc 0 ac 1
iinjqn xdut.xcore.ifq_n 0 dc 0 ac 1

.control
ac dec 20 100k 10meg
wrdata zt.txt v(bbi_p,bbi_n) v(bbq_p,bbq_n) v(xdut.xcore.ifi_p,xdut.xcore.ifi_n)
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(emf_p) v(emf_n)
tran 10p 300n
wrdata high.txt v(bbi_p,bbi_n) v(bbq_p,bbq_n) v(emf_p,emf_n)
alter vrange dc=0
tran 10p 300n
wrdata low.txt v(bbi_p,bbi_n) v(bbq_p,bbq_n) v(emf_p,emf_n)
.endc
.end
