kinrx common-mode loop gain by Tian's probe between each CMFB output and its TIA input
.include ../circuit/xfmr.sp
.include lib/stimulus.sp
.include lib/fixture.sp
.param rate=0

xcore rf_p rf_n lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n bbi_p bbi_n bbq_p bbq_n
+ cmio cmii cmqo cmqi ib_tia ib_cmi ib_cmq vcmref att_on cf_on bias_en vdd 0 kinrx_core

* PROBES
vpi cmii cmio dc 0 ac 0
ipi 0 cmii dc 0 ac 0
vpq cmqi cmqo dc 0 ac 0
ipq 0 cmqi dc 0 ac 0

.control
ac lin 1 2.44g 2.44g
let r_term_ohm = 1/real(1/v(tp,tn))
print r_term_ohm
alter rterm = $&r_term_ohm

* High range, I switches on
alter vpi acmag=1
alter vpq acmag=1
ac dec 40 1k 1g
wrdata cm_high_v.txt i(vpi) v(cmii) i(vpq) v(cmqi)
alter vpi acmag=0
alter vpq acmag=0
alter ipi acmag=1
alter ipq acmag=1
ac dec 40 1k 1g
wrdata cm_high_i.txt i(vpi) v(cmii) i(vpq) v(cmqi)
alter ipi acmag=0
alter ipq acmag=0

* Low range
alter vrange dc=0
alter vpi acmag=1
alter vpq acmag=1
ac dec 40 1k 1g
wrdata cm_low_v.txt i(vpi) v(cmii) i(vpq) v(cmqi)
alter vpi acmag=0
alter vpq acmag=0
alter ipi acmag=1
alter ipq acmag=1
ac dec 40 1k 1g
wrdata cm_low_i.txt i(vpi) v(cmii) i(vpq) v(cmqi)
.endc
.end
