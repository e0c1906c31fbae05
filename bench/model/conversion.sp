kinrx behavioural model in the conversion stimulus
.include ../lib/stimulus.sp
.include ../lib/tone.sp
.include kinrx_fit.mod
.param rate=0

ndut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx_fit

* A second copy with its I switches held, driven at its port, gives the model's transimpedance in .ac:
* its output over the current into its virtual grounds (internal node gi, in mA).
xplo plo_0 plo_90 plo_180 plo_270 lo_held
vpp pemf_p 0 dc 0 ac 0.5
vpn pemf_n 0 dc 0 ac -0.5
rpp pemf_p pant_p 50
rpn pemf_n pant_n 50
nprobe pant_p pant_n plo_0 plo_90 plo_180 plo_270 range en rate pbi_p pbi_n pbq_p pbq_n vdd 0 kinrx_fit
xpload pbi_p pbi_n pbq_p pbq_n bb_load

.control
pre_osdi kinrx.osdi
ac dec 20 100k 10meg
let zt = v(pbi_p,pbi_n) / v(nprobe#gi) * 1e3
wrdata zt.txt zt zt zt
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(emf_p) v(emf_n)
tran 10p 300n 0 10p
wrdata tran.txt v(bbi_p,bbi_n) v(bbq_p,bbq_n) v(emf_p,emf_n)
.endc
.end
