kinrx output noise on the baseband fixture, high range, and the resistance each switch sees
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
.include lib/fixture.sp
.param rate=0

.param flo=2.44e9
.option method=gear reltol=1e-4

* FIXTURE
xcore rf_p rf_n lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n bbi_p bbi_n bbq_p bbq_n
+ cmi cmi cmq cmq ib_tia ib_cmi ib_cmq vcmref att_on cf_on bias_en vdd 0 kinrx_core
inoise 0 xcore.ifi_p dc 0 ac 0

* RECEIVER FOR THE SWITCH RESISTANCE
* Only .ac runs here; the gain comes from the conversion deck, run beside this one.
xrlo rlo_0 rlo_90 rlo_180 rlo_270 lo_quad flo={flo}
rantp ant_p 0 50
rantn ant_n 0 50
xdut ant_p ant_n rlo_0 rlo_90 rlo_180 rlo_270 range en rate obi_p obi_n obq_p obq_n vdd 0 kinrx
xrload obi_p obi_n obq_p obq_n bb_load
irsp 0 xdut.xcore.legp dc 0 ac 0
irsn xdut.xcore.legn 0 dc 0 ac 0

.control
ac lin 1 2.44g 2.44g
let r_term_ohm = 1/real(1/v(tp,tn))
print r_term_ohm
alter rterm = $&r_term_ohm
set r_term_value = $&r_term_ohm

noise v(bbi_p,bbi_n) inoise dec 50 5k 2meg
setplot noise1
wrdata noise.txt onoise_spectrum

* Both series resistors of the receiver, every switch off at the LO's start: a unit current
* through the legs and the secondary alone. It runs after the .noise, because an earlier .ac
* renames the noise spectrum's plot.
alter irsp acmag=1
alter irsn acmag=1
ac lin 1 100k 100k
let r_switch_ohm = $r_term_value + real(v(xdut.xcore.legp,xdut.xcore.legn) - v(xdut.rf_p,xdut.rf_n))
print r_switch_ohm
.endc
.end
