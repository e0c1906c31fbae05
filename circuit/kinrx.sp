* kinrx receive front end
.subckt kinrx ANT_P ANT_N LO_0 LO_90 LO_180 LO_270 RANGE EN RATE BBI_P BBI_N BBQ_P BBQ_N VDD VSS
xxfmr ANT_P ANT_N rf_p rf_n xfmr
xctrl EN RANGE RATE bias_en bias_enb att_on cf_on VDD VSS ctrl
xbias bias_en bias_enb ib_tia ib_tia ib_cmi ib_cmq vcmref VDD VSS bias

* Amplifier outputs, CMFB outputs and CM inputs are joined here, so a probe can break each loop.
xcore rf_p rf_n LO_0 LO_90 LO_180 LO_270 BBI_P BBI_N BBQ_P BBQ_N BBI_P BBI_N BBQ_P BBQ_N
+ cmi cmi cmq cmq ib_tia ib_cmi ib_cmq vcmref att_on cf_on bias_en VDD VSS kinrx_core
.ends kinrx
