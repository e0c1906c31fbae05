kinrx TIAs for the model: levels, transimpedance, input impedance, DC transfer and compression, every switch off
.include ../../circuit/xfmr.sp
.include ../../circuit/kinrx.sp
.include ../lib/stimulus.sp
.param rate=0

.param amplitude=10u tone=1e6
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
ven en 0 {vdd}
* Low range, whose swing limit the model takes, though the TIAs see no range
vrange range 0 0
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_low
xant ant_p ant_n emf_p emf_n rf_source frf=2.45g emf=0
xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx
xload bbi_p bbi_n bbq_p bbq_n bb_load

* Differential current into the I virtual grounds: in at IFI_P, out at IFI_N
iinj xdut.xcore.ifi_n xdut.xcore.ifi_p dc 0 ac 1

* The compression runs drive the virtual grounds through the mixer's two series resistors, as the
* mixer does, so the current falls away as the inputs rise near the limit. amplitude is the current
* into a short. rconnect keeps the source off the inputs in the other analyses.
.param connect=1e12
vsrc srcp srcn dc 0 sin(0 {amplitude*1310} {tone})
rconnect srcp srcq {connect}
xrsp srcq xdut.xcore.ifi_p 0 rppd w=2u l=4.8u b=0
xrsn srcn xdut.xcore.ifi_n 0 rppd w=2u l=4.8u b=0

.control
op
let vcm_out = (v(bbi_p)+v(bbi_n))/2
let idd_out = -i(vdd)
let vground = (v(xdut.xcore.ifi_p)+v(xdut.xcore.ifi_n))/2
let supply = v(vdd)
print vcm_out idd_out vground supply
ac dec 20 10k 100meg
wrdata ac.txt v(bbi_p,bbi_n) v(xdut.xcore.ifi_p,xdut.xcore.ifi_n)
dc iinj -100u 100u 2u
wrdata dc.txt v(bbi_p,bbi_n)

* 2 MBPS
* RATE high switches part of Cf out, through the decode's CF_ON.
alterparam rate=1
reset
ac dec 20 10k 100meg
wrdata ac_fast.txt v(bbi_p,bbi_n)
alterparam rate=0
reset

* COMPRESSION AT TWO TONES
* The output stage also carries Cf's current, so it compresses at a lower swing at 1 MHz.
save v(bbi_p) v(bbi_n)
alterparam connect=1m
alterparam tone=1e6
foreach level 10 40 50 60 70 80 100 120
  alterparam amplitude={$level}u
  reset
  tran 5n 3u 0 5n
  wrdata tone_1e6_{$level}.txt v(bbi_p,bbi_n)
end
alterparam tone=250e3
foreach level 10 40 50 60 70 80 100 120
  alterparam amplitude={$level}u
  reset
  tran 10n 10u 0 10n
  wrdata tone_250e3_{$level}.txt v(bbi_p,bbi_n)
end
.endc
.end
