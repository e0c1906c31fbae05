* kinrx range attenuator
.subckt atten RF_P RF_N ATT_ON VSS

* SHUNT BRANCH
* 73 ohm per half instead of 90 ohm. The open switch already loads the tank
* in the high range, and the smaller value brings the step back to 12 dB.
xrattp RF_P attp VSS rppd w=6u l=1.41u b=0
* 320 um keeps ron below 20 ohm at ss, 1.08 V, 85 C with the channel at 0.45 V
xsw attp ATT_ON attn VSS sg13_lv_nmos w=320u l=0.13u ng=64
xrattn attn RF_N VSS rppd w=6u l=1.41u b=0
.ends
