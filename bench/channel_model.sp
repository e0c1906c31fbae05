kinrx behavioural model in its channel, two -50 dBm tones inside the channel
.include lib/stimulus.sp
* range.sp sets range_high, the tones and tstop; kinrx_fit.mod is the corner's card
.include range.sp
.include lib/channel.sp
.include kinrx_fit.mod
.param rate=0
.csparam tstop={tstop}

ndut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx_fit

.control
pre_osdi kinrx.osdi
option interp
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(emf_p) v(emf_n)
tran 5n $&tstop 0 10p
wrdata out.txt v(bbi_p,bbi_n) v(bbq_p,bbq_n) v(emf_p,emf_n)
.endc
.end
