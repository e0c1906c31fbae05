kinrx on transistors, two tones in the channel or a wanted tone beside a blocker
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
* tones.sp sets the range, the rate and the tones; kinrx.linearity writes it beside the deck
.include tones.sp
.include lib/linearity.sp

xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx

.control
option interp
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
* RUNS
.endc
.end
