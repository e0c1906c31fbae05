kinrx channel filter of the core alone, bias from bench sources, R_term across the RF ports
.include lib/stimulus.sp

vdd vdd 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_held
rterm rf_p rf_n 680
xload bbi_p bbi_n bbq_p bbq_n bb_load

* Bias currents flow out of the core into the bias block's sinks. Both TIA sinks
* are tied onto IB_TIA, so it carries 20 uA.
iib_tia ib_tia 0 dc 20u
iib_cmi ib_cmi 0 dc 10u
iib_cmq ib_cmq 0 dc 10u
* 0.306 V is the bias block's VCMREF from .op of the baseband fixture at typ.
vcmref vcmref 0 dc 0.306

* high range, attenuator open, 1 Mbps, enabled
vatt att_on 0 dc 0
vcf cf_on 0 {vdd}
ven bias_en 0 {vdd}

xcore rf_p rf_n lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n bbi_p bbi_n bbq_p bbq_n
+ cmi cmi cmq cmq ib_tia ib_cmi ib_cmq vcmref att_on cf_on bias_en vdd 0 kinrx_core

* Differential unit current into the I virtual grounds
iinjp 0 xcore.ifi_p dc 0 ac 1
iinjn xcore.ifi_n 0 dc 0 ac 1

.control
ac dec 50 10k 100meg
wrdata high.txt v(bbi_p,bbi_n)
.endc
.end
