kinrx mixer for the model: its admittance at the IF ports with every switch off, taken out of the TIA bench's input impedance
.include ../../circuit/xfmr.sp
.include ../../circuit/atten.sp
.include ../../circuit/mixer.sp
.include ../lib/stimulus.sp
.include fixture.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {range}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_low
xrf ant_p ant_n emf_p emf_n rf_source frf=2.45g emf=0
xxfmr ant_p ant_n rf_p rf_n xfmr
xctrl en range rate bias_en bias_enb att_on cf_on vdd 0 ctrl
* The attenuator is the schematic one. The extracted core is flat, so wiring.sp brings the drawn
* attenuator's wiring on RF_P and RF_N but not on its own nodes.
xatt rf_p rf_n att_on 0 atten
xmix rf_p rf_n lo_0 lo_90 lo_180 lo_270 ifi_p ifi_n ifq_p ifq_n legp legn 0 mixer
.include wiring.sp
.param rate=0

* The IF nodes sit at the virtual grounds' level through 1 Gohm, as the TIAs hold them.
vground ground 0 {vground}
rgip ifi_p ground 1g
rgin ifi_n ground 1g
rgqp ifq_p ground 1g
rgqn ifq_n ground 1g
iinjp 0 ifi_p dc 0 ac 1
iinjn ifi_n 0 dc 0 ac 1

.control
ac dec 20 10k 100meg
wrdata ac.txt v(ifi_p,ifi_n)
.endc
.end
