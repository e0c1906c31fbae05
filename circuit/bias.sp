* kinrx bias generator
.subckt bias BIAS_EN BIAS_ENB IB_I IB_Q IB_CMI IB_CMQ VCMREF VDD VSS

* BETA MULTIPLIER
* long PMOS pair, W/L 4 keeps Vsg near 0.65 V at 1.08 V supply
xm3 nbias pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2
xm4 pbias pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2
* same as the output cascodes so the reference foot matches the outputs
xm1c nbias vcas foot VSS sg13_lv_nmos w=4u l=1u ng=1
* unit NMOS, 32 um2 of gate for mirror matching
xm1 foot nbias VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* four unit fingers, K = 4
xm2 pbias nbias rsense VSS sg13_lv_nmos w=32u l=4u ng=4
* one resistor unit, sets 10 uA at typ
xrcore rsense VSS VSS rppd w=1u l=39.5u b=0

* CASCODE BIAS
* quarter of the core current
xmcp vcas pbias VDD VDD sg13_lv_pmos w=4u l=4u ng=1
* weak diode puts the output feet near 0.18 V at typ
xmcn vcas vcas VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* COMMON-MODE REFERENCE
* half of the core current
xmcm VCMREF pbias VDD VDD sg13_lv_pmos w=8u l=4u ng=1
* six units of the core resistor give VCMREF = 3 x V(rsense)
xrcm1 VCMREF rcm1 VSS rppd w=1u l=39.5u b=0
* resistor unit
xrcm2 rcm1 rcm2 VSS rppd w=1u l=39.5u b=0
* resistor unit
xrcm3 rcm2 rcm3 VSS rppd w=1u l=39.5u b=0
* resistor unit
xrcm4 rcm3 rcm4 VSS rppd w=1u l=39.5u b=0
* resistor unit
xrcm5 rcm4 rcm5 VSS rppd w=1u l=39.5u b=0
* resistor unit
xrcm6 rcm5 VSS VSS rppd w=1u l=39.5u b=0

* OUTPUTS
* unit mirror NMOS, copy of xm1
xmout_i foot_i nbias VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* cascode holds the current within 1.3 % from 0.4 V up
xmcas_i IB_I vcas foot_i VSS sg13_lv_nmos w=4u l=1u ng=1
* unit mirror NMOS, copy of xm1
xmout_q foot_q nbias VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* cascode, copy of xm1c
xmcas_q IB_Q vcas foot_q VSS sg13_lv_nmos w=4u l=1u ng=1
* unit mirror NMOS, copy of xm1
xmout_cmi foot_cmi nbias VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* cascode, copy of xm1c
xmcas_cmi IB_CMI vcas foot_cmi VSS sg13_lv_nmos w=4u l=1u ng=1
* unit mirror NMOS, copy of xm1
xmout_cmq foot_cmq nbias VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* cascode, copy of xm1c
xmcas_cmq IB_CMQ vcas foot_cmq VSS sg13_lv_nmos w=4u l=1u ng=1

* START-UP
* very weak pull-up keeps the standing current of the start-up at 0.1 to 0.3 uA
xmkick_load kick BIAS_ENB VDD VDD sg13_lv_pmos w=0.3u l=60u ng=1
* pulls kick low once nbias reaches about Vth
xmkick_sense kick nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* injects current from pbias into nbias while kick is high
xmkick pbias kick nbias VSS sg13_lv_nmos w=1u l=0.5u ng=1

* DISABLE
* minimum switch, carries no current when the core is off
xmoff_p pbias BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* minimum switch
xmoff_n nbias BIAS_ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* minimum switch
xmoff_cas vcas BIAS_ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* minimum switch, also holds the start-up off while disabled
xmoff_kick kick BIAS_ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
