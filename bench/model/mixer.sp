kinrx mixer for the model: antenna source, transformer, attenuator and mixer with the LO running, the TIA input network at the IF ports
.include ../../circuit/xfmr.sp
.include ../../circuit/atten.sp
.include ../../circuit/mixer.sp
.include ../lib/stimulus.sp
.include ../lib/input_network.sp
* fixture.sp sets the range, the LO level, the network, its shunt and the virtual grounds' level; wiring.sp holds the
* extracted core's wiring between the mixer's nets. The model bench writes both beside the deck.
.include fixture.sp

.param flo=2.44e9 fif=10e6 emf=2.828e-3
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {range}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_quad flo={flo} level={lo}
xrf ant_p ant_n emf_p emf_n rf_source frf={flo+fif} emf={emf}
xxfmr ant_p ant_n rf_p rf_n xfmr
xctrl en range rate bias_en bias_enb att_on cf_on vdd 0 ctrl
* The attenuator is the schematic one. The extracted core is flat, so wiring.sp brings the drawn
* attenuator's wiring on RF_P and RF_N but not on its own nodes.
xatt rf_p rf_n att_on 0 atten
xmix rf_p rf_n lo_0 lo_90 lo_180 lo_270 ifi_p ifi_n ifq_p ifq_n legp legn 0 mixer
.include wiring.sp
.param rate=0

* TIA INPUTS
vground ground 0 {vground}
xinputi ifi_p ifi_n ground tia_input r1={zin_r1} l1={zin_l1} r2={zin_r2} c1={zin_c1} r3={zin_r3} l3={zin_l3} r4={zin_r4}
xinputq ifq_p ifq_n ground tia_input r1={zin_r1} l1={zin_l1} r2={zin_r2} c1={zin_c1} r3={zin_r3} l3={zin_l3} r4={zin_r4}
rshunti ifi_p ifi_n {shunt}
rshuntq ifq_p ifq_n {shunt}

.control
save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(emf_p) v(emf_n) v(ant_p) v(ant_n) v(lo_0) v(xlo.s0)
tran 10p 300n 0 10p
wrdata tran.txt v(ifi_p,ifi_n) v(ifq_p,ifq_n) v(emf_p,emf_n) v(ant_p,ant_n) v(lo_0) v(xlo.s0)
.endc
.end
