kinrx behavioural model with a full and a reduced LO, and the load on an LO pin, with the parameters fitted at typ
.include ../../bench/lib/stimulus.sp
.param vdd=1.2 flo=2.44e9 fif=10e6 emf=2.828e-3

.include ../../model/cards/typ.mod

vdd vdd 0 {vdd}
ven en 0 {vdd}

* FULL LO
xlo_full full0 full90 full180 full270 lo_quad flo={flo}
xrf_full ant_full_p ant_full_n emf_full_p emf_full_n rf_source frf={flo+fif} emf={emf}
nfull ant_full_p ant_full_n full0 full90 full180 full270 vdd en 0 fullbip fullbin fullbqp fullbqn vdd 0 kinrx_fit
xfull_load fullbip fullbin fullbqp fullbqn bb_load

* LO AT 1.0 V
xlo_reduced reduced0 reduced90 reduced180 reduced270 lo_quad flo={flo} level=1.0
xrf_reduced ant_reduced_p ant_reduced_n emf_reduced_p emf_reduced_n rf_source frf={flo+fif} emf={emf}
nreduced ant_reduced_p ant_reduced_n reduced0 reduced90 reduced180 reduced270 vdd en 0 reducedbip reducedbin reducedbqp reducedbqn vdd 0 kinrx_fit
xreduced_load reducedbip reducedbin reducedbqp reducedbqn bb_load

* LO_0 DRIVEN IN .AC
vpin pin_source 0 dc 0 ac 1
rpin pin_source pin0 50
rpin90 pin90 0 50
rpin180 pin180 0 50
rpin270 pin270 0 50
rpin_ant ant_pin_p ant_pin_n 100
rpin_dc ant_pin_n 0 1g
npin ant_pin_p ant_pin_n pin0 pin90 pin180 pin270 vdd en 0 pinbip pinbin pinbqp pinbqn vdd 0 kinrx_fit
xpin_load pinbip pinbin pinbqp pinbqn bb_load

.control
pre_osdi kinrx.osdi
ac lin 1 2.44g 2.44g
let lo_load_ff = imag((v(pin_source) - v(pin0)) / 50 / v(pin0)) / (2 * pi * 2.44e9) * 1e15
print lo_load_ff
save v(fullbip) v(fullbin) v(reducedbip) v(reducedbin)
tran 10p 300n 0 10p
wrdata lo.txt v(fullbip,fullbin) v(reducedbip,reducedbin)
.endc
.end
