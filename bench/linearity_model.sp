kinrx behavioural model, two tones in the channel or a wanted tone beside a blocker
.include lib/stimulus.sp
* tones.sp sets the range, the rate and the tones; kinrx_fit.mod is the corner's card
.include tones.sp
.include lib/linearity.sp
.include kinrx_fit.mod
.include lib/model_dut.sp

.control
pre_osdi kinrx.osdi
option interp
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
* RUNS
.endc
.end
