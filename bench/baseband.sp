kinrx channel filter and transimpedance, fixture with R_term, both ranges
.include ../circuit/xfmr.sp
.include lib/stimulus.sp
.include lib/fixture.sp
.param rate=0

xcore rf_p rf_n lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n bbi_p bbi_n bbq_p bbq_n
+ cmi cmi cmq cmq ib_tia ib_cmi ib_cmq vcmref att_on cf_on bias_en vdd 0 kinrx_core

* Differential unit current into the I virtual grounds
iinjp 0 xcore.ifi_p dc 0 ac 1
iinjn xcore.ifi_n 0 dc 0 ac 1

.control
ac lin 1 2.44g 2.44g
let r_term_ohm = 1/real(1/v(tp,tn))
print r_term_ohm
alter rterm = $&r_term_ohm
ac dec 50 10k 100meg
wrdata high.txt v(bbi_p,bbi_n)
alter vrange dc=0
ac dec 50 10k 100meg
wrdata low.txt v(bbi_p,bbi_n)
.endc
.end
