kinrx output noise for the model in both ranges, on the fixture of the noise bench
.include ../../circuit/xfmr.sp
.include ../lib/stimulus.sp
.include ../lib/fixture.sp
.param rate=0

xcore rf_p rf_n lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n bbi_p bbi_n bbq_p bbq_n
+ cmi cmi cmq cmq ib_tia ib_cmi ib_cmq vcmref att_on cf_on bias_en vdd 0 kinrx_core
inoise 0 xcore.ifi_p dc 0 ac 0

.control
ac lin 1 2.44g 2.44g
let r_term_ohm = 1/real(1/v(tp,tn))
print r_term_ohm
alter rterm = $&r_term_ohm
noise v(bbi_p,bbi_n) inoise dec 20 1k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
alter vrange dc=0
noise v(bbi_p,bbi_n) inoise dec 20 1k 1meg
setplot noise3
wrdata noise_low.txt onoise_spectrum
.endc
.end
