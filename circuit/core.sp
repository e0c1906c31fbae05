* kinrx drawn core: mixer, two TIAs, two CMFB amplifiers
.include mixer.sp
.include tia.sp
.include cmfb.sp

.subckt kinrx_core RF_P RF_N LO_0 LO_90 LO_180 LO_270 BBI_P BBI_N BBQ_P BBQ_N AI_P AI_N AQ_P AQ_N
+ CMI_O CMI_I CMQ_O CMQ_I IB_TIA IB_CMI IB_CMQ VCMREF VDD VSS

xmix RF_P RF_N LO_0 LO_90 LO_180 LO_270 ifi_p ifi_n ifq_p ifq_n VSS mixer

* I CHANNEL
xtiai ifi_p ifi_n AI_P AI_N BBI_P BBI_N CMI_I IB_TIA VDD VSS tia
xcmfbi BBI_P BBI_N VCMREF CMI_O IB_CMI VDD VSS cmfb

* Q CHANNEL
xtiaq ifq_p ifq_n AQ_P AQ_N BBQ_P BBQ_N CMQ_I IB_TIA VDD VSS tia
xcmfbq BBQ_P BBQ_N VCMREF CMQ_O IB_CMQ VDD VSS cmfb

* WIRE LOADS
* Estimates until the core is drawn; extraction replaces them.
cw_rfp RF_P VSS 20f
cw_rfn RF_N VSS 20f
cw_lo0 LO_0 VSS 15f
cw_lo90 LO_90 VSS 15f
cw_lo180 LO_180 VSS 15f
cw_lo270 LO_270 VSS 15f
cw_ifip ifi_p VSS 10f
cw_ifin ifi_n VSS 10f
cw_ifqp ifq_p VSS 10f
cw_ifqn ifq_n VSS 10f
cw_bbip BBI_P VSS 10f
cw_bbin BBI_N VSS 10f
cw_bbqp BBQ_P VSS 10f
cw_bbqn BBQ_N VSS 10f
cw_vcm VCMREF VSS 20f
.ends kinrx_core
