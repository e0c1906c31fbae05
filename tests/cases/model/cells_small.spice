* The cells of bench model
* kinrx_core, extracted by the project
.subckt kinrx_core RF_P RF_N LO_0 LO_90 LO_180 LO_270 BBI_P BBI_N BBQ_P BBQ_N AI_P AI_N AQ_P AQ_N CMI_O CMI_I
+ CMQ_O CMQ_I IB_TIA IB_CMI IB_CMQ VCMREF ATT_ON VDD VSS
X90 legp LO_0 ifi_p VSS sg13_lv_nmos w=4.8e-05 l=0.13u ng=12 ad=1.032e-11 as=9.12e-12 pd=6.116e-05 ps=5.256e-05
Cw323 RF_N RF_P 2.65947e-15
Cw328 RF_P VSS 6.94562e-15
Cw426 VSS legp 9.17858e-15
Cw648 ifi_p legp
+ 1.65974e-14
Cw671 ifi_p xtiai_tail 7.9438e-13
Cw8 AI_N VSS 1.0677e-13
Cw12 RF_P xatt_attp 3.1e-15
.ends
.subckt bias BIAS_EN BIAS_ENB IB_I IB_Q IB_CMI IB_CMQ VCMREF VDD VSS
Cstray VCMREF VSS 1f
.ends
