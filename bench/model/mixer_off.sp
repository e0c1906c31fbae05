kinrx mixer for the model with the LO static: its admittance at the IF ports with every switch off, the antenna, and the path with LO_0 held
.include ../../circuit/xfmr.sp
.include ../../circuit/atten.sp
.include ../../circuit/mixer.sp
.include ../lib/stimulus.sp
.include fixture.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {range}
vrate rate 0 {rate*vdd}
* LO_0 is low for the first sweeps and held high for the last, when rlo0 and rhold trade values.
vhold lo_high 0 {vdd}
rhold lo_high lo_0 1g
rlo0 lo_0 0 50
rlo90 lo_90 0 50
rlo180 lo_180 0 50
rlo270 lo_270 0 50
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
iant ant_n ant_p dc 0 ac 0

.control
ac dec 20 10k 100meg
wrdata ac.txt v(ifi_p,ifi_n)

* ANTENNA
alter iinjp ac=0
alter iinjn ac=0
alter iant ac=1
ac lin 1 2.45g 2.45g
let zant = 1 / (1 / v(ant_p,ant_n) - 1 / 100)
let zant_re = real(zant)
let zant_im = imag(zant)
print zant_re zant_im

* LO_0 HELD
* The I ports sit on the virtual grounds' level through 1 ohm each, so their current is the short-circuit one.
alter rlo0=1g
alter rhold=50
alter rgip=1
alter rgin=1
ac lin 1 100k 100k
let held = mag((v(ifi_p) - v(ifi_n)) / 2 / v(ant_p,ant_n))
print held
.endc
.end
