* kinrx drawn core: attenuator, mixer, two TIAs, two CMFB amplifiers
.include atten.sp
.include mixer.sp
.include tia.sp
.include cmfb.sp

.subckt kinrx_core RF_P RF_N LO_0 LO_90 LO_180 LO_270 BBI_P BBI_N BBQ_P BBQ_N AI_P AI_N AQ_P AQ_N
+ CMI_O CMI_I CMQ_O CMQ_I IB_TIA IB_CMI IB_CMQ VCMREF ATT_ON CF_ON BIAS_EN VDD VSS

xatt RF_P RF_N ATT_ON VSS atten

* The legs are core nets, so benches reach them by one name on the schematic and the extracted core.
xmix RF_P RF_N LO_0 LO_90 LO_180 LO_270 ifi_p ifi_n ifq_p ifq_n legp legn VSS mixer

* I CHANNEL
xtiai ifi_p ifi_n AI_P AI_N BBI_P BBI_N CMI_I IB_TIA CF_ON BIAS_EN VDD VSS tia
xcmfbi BBI_P BBI_N VCMREF CMI_O IB_CMI BIAS_EN VDD VSS cmfb

* Q CHANNEL
xtiaq ifq_p ifq_n AQ_P AQ_N BBQ_P BBQ_N CMQ_I IB_TIA CF_ON BIAS_EN VDD VSS tia
xcmfbq BBQ_P BBQ_N VCMREF CMQ_O IB_CMQ BIAS_EN VDD VSS cmfb

.ends kinrx_core
