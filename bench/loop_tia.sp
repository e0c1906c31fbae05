kinrx TIA loop gain by Tian's probe between the joined amplifier and output ports
.include ../circuit/xfmr.sp
.include lib/stimulus.sp
.include lib/fixture.sp
.param rate=0

xcore rf_p rf_n lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n aip ain aqp aqn
+ cmi cmi cmq cmq ib_tia ib_cmi ib_cmq vcmref att_on cf_on bias_en vdd 0 kinrx_core

* DIFFERENTIAL PROBES
* Each probe sits where kinrx joins AI_P to BBI_P; the N side is driven in antiphase.
vpip bbi_p aip dc 0 ac 0
vpin bbi_n ain dc 0 ac 0 180
ipip 0 bbi_p dc 0 ac 0
ipin 0 bbi_n dc 0 ac 0 180
vpqp bbq_p aqp dc 0 ac 0
vpqn bbq_n aqn dc 0 ac 0 180
ipqp 0 bbq_p dc 0 ac 0
ipqn 0 bbq_n dc 0 ac 0 180

.control
ac lin 1 2.44g 2.44g
let r_term_ohm = 1/real(1/v(tp,tn))
print r_term_ohm
alter rterm = $&r_term_ohm

* I switches on and Q switches off, high range
alter vpip acmag=1
alter vpin acmag=1
alter vpqp acmag=1
alter vpqn acmag=1
ac dec 40 1k 1g
wrdata tia_on_high_v.txt i(vpip) i(vpin) v(bbi_p) v(bbi_n) i(vpqp) i(vpqn) v(bbq_p) v(bbq_n)
alter vpip acmag=0
alter vpin acmag=0
alter vpqp acmag=0
alter vpqn acmag=0
alter ipip acmag=1
alter ipin acmag=1
alter ipqp acmag=1
alter ipqn acmag=1
ac dec 40 1k 1g
wrdata tia_on_high_i.txt i(vpip) i(vpin) v(bbi_p) v(bbi_n) i(vpqp) i(vpqn) v(bbq_p) v(bbq_n)
alter ipip acmag=0
alter ipin acmag=0
alter ipqp acmag=0
alter ipqn acmag=0

* Low range
alter vrange dc=0
alter vpip acmag=1
alter vpin acmag=1
alter vpqp acmag=1
alter vpqn acmag=1
ac dec 40 1k 1g
wrdata tia_on_low_v.txt i(vpip) i(vpin) v(bbi_p) v(bbi_n) i(vpqp) i(vpqn) v(bbq_p) v(bbq_n)
alter vpip acmag=0
alter vpin acmag=0
alter vpqp acmag=0
alter vpqn acmag=0
alter ipip acmag=1
alter ipin acmag=1
alter ipqp acmag=1
alter ipqn acmag=1
ac dec 40 1k 1g
wrdata tia_on_low_i.txt i(vpip) i(vpin) v(bbi_p) v(bbi_n) i(vpqp) i(vpqn) v(bbq_p) v(bbq_n)
alter ipip acmag=0
alter ipin acmag=0
alter ipqp acmag=0
alter ipqn acmag=0

* Every LO phase low, so both sources are open; the range no longer reaches the TIAs
alter v.xlo.v0 dc=0
alter vpip acmag=1
alter vpin acmag=1
alter vpqp acmag=1
alter vpqn acmag=1
ac dec 40 1k 1g
wrdata tia_off_v.txt i(vpip) i(vpin) v(bbi_p) v(bbi_n) i(vpqp) i(vpqn) v(bbq_p) v(bbq_n)
alter vpip acmag=0
alter vpin acmag=0
alter vpqp acmag=0
alter vpqn acmag=0
alter ipip acmag=1
alter ipin acmag=1
alter ipqp acmag=1
alter ipqn acmag=1
ac dec 40 1k 1g
wrdata tia_off_i.txt i(vpip) i(vpin) v(bbi_p) v(bbi_n) i(vpqp) i(vpqn) v(bbq_p) v(bbq_n)
alter ipip acmag=0
alter ipin acmag=0
alter ipqp acmag=0
alter ipqn acmag=0
.endc
.end
