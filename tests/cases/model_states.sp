kinrx behavioural model in static states, with the parameters fitted at typ
.include ../../bench/lib/stimulus.sp
.param vdd=1.2

.include ../../model/cards/typ.mod

vdd vdd 0 {vdd}
ven en 0 {vdd}

* ENABLED, LO LOW, HIGH RANGE
xlo_on on0 on90 on180 on270 lo_low
von emf_on ant_on_n dc 0 ac 1
ron emf_on ant_on 100
ron_dc ant_on_n 0 1g
vdd_on vdd_on 0 {vdd}
non ant_on ant_on_n on0 on90 on180 on270 vdd en 0 onbip onbin onbqp onbqn vdd_on 0 kinrx_fit
xon_load onbip onbin onbqp onbqn bb_load
ion_p 0 onbip dc 0 ac 1
ion_n onbin 0 dc 0 ac 1

* DISABLED
xlo_off off0 off90 off180 off270 lo_low
roff ant_off ant_off_n 100
roff_dc ant_off_n 0 1g
ioff_ant ant_off_n ant_off dc 0 ac 1
noff ant_off ant_off_n off0 off90 off180 off270 vdd 0 0 offbip offbin offbqp offbqn vdd 0 kinrx_fit
xoff_load offbip offbin offbqp offbqn bb_load
ioff_p 0 offbip dc 0 ac 1
ioff_n offbin 0 dc 0 ac 1

* LO_0 HELD HIGH, ANTENNA DRIVEN AT BASEBAND
xlo_held held0 held90 held180 held270 lo_held
vheld emf_held ant_held_n dc 0 ac 1
rheld emf_held ant_held 100
rheld_dc ant_held_n 0 1g
nheld ant_held ant_held_n held0 held90 held180 held270 vdd en 0 heldbip heldbin heldbqp heldbqn vdd 0 kinrx_fit
xheld_load heldbip heldbin heldbqp heldbqn bb_load

* EVERY LO PHASE LOW, ANTENNA DRIVEN AT BASEBAND
xlo_quiet quiet0 quiet90 quiet180 quiet270 lo_low
vquiet emf_quiet ant_quiet_n dc 0 ac 1
rquiet emf_quiet ant_quiet 100
rquiet_dc ant_quiet_n 0 1g
nquiet ant_quiet ant_quiet_n quiet0 quiet90 quiet180 quiet270 vdd en 0 quietbip quietbin quietbqp quietbqn vdd 0 kinrx_fit
xquiet_load quietbip quietbin quietbqp quietbqn bb_load

* LOW RANGE, FOR ITS NOISE AND ANTENNA
xlo_low low0 low90 low180 low270 lo_low
rlow ant_low ant_low_n 100
rlow_dc ant_low_n 0 1g
ilow_ant ant_low_n ant_low dc 0 ac 1
nlow ant_low ant_low_n low0 low90 low180 low270 0 en 0 lowbip lowbin lowbqp lowbqn vdd 0 kinrx_fit
xlow_load lowbip lowbin lowbqp lowbqn bb_load

* NO SUPPLY, EN HIGH
vdead dead 0 0
xlo_dead dead0 dead90 dead180 dead270 lo_low
rdead ant_dead ant_dead_n 100
rdead_dc ant_dead_n 0 1g
ndead ant_dead ant_dead_n dead0 dead90 dead180 dead270 vdd en 0 deadbip deadbin deadbqp deadbqn dead 0 kinrx_fit
xdead_load deadbip deadbin deadbqp deadbqn bb_load

.control
pre_osdi kinrx.osdi
op
let vcm_v = (v(onbip) + v(onbin)) / 2
let idd_on_ua = -i(vdd_on) * 1e6
let idd_dead_ua = -i(vdead) * 1e6
print vcm_v idd_on_ua idd_dead_ua

ac lin 1 2.44g 2.44g
let z_on = 100 * v(ant_on, ant_on_n) / (1 - v(ant_on, ant_on_n))
let zin_re_ohm = real(z_on)
let zin_im_ohm = imag(z_on)
let z_low = 1 / (1 / v(ant_low, ant_low_n) - 1 / 100)
let zin_low_re_ohm = real(z_low)
let zin_low_im_ohm = imag(z_low)
let z_off = 1 / (1 / v(ant_off, ant_off_n) - 1 / 100)
let zin_off_re_ohm = real(z_off)
let zin_off_im_ohm = imag(z_off)
print zin_re_ohm zin_im_ohm zin_low_re_ohm zin_low_im_ohm zin_off_re_ohm zin_off_im_ohm

ac lin 1 100k 100k
let path_held = mag(v(heldbip, heldbin))
let path_low = mag(v(quietbip, quietbin))
let zout_on_ohm = mag(v(onbip, onbin))
print path_held path_low zout_on_ohm

ac lin 1 1k 1k
let zout_off_ohm = mag(v(offbip, offbin)) / 2
print zout_off_ohm

noise v(onbip, onbin) von lin 1 100k 100k
let noise_high_nv = onoise_spectrum * 1e9
print noise_high_nv
noise v(lowbip, lowbin) von lin 1 100k 100k
let noise_low_nv = onoise_spectrum * 1e9
print noise_low_nv
.endc
.end
