kinrx in its channel, two -50 dBm tones inside the channel
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
* range.sp sets range_high, the tones and tstop; kinrx.inchannel writes it beside the deck
.include range.sp
.include lib/channel.sp
.param rate=0
.csparam tstop={tstop}

xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx

.control
* Everything on a 5 ns grid, where the EMF's tones fall at 40.3 and 41.0 MHz (1 Mbps)
option interp
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(emf_p) v(emf_n)
tran 5n $&tstop 0 10p
wrdata out.txt v(bbi_p,bbi_n) v(bbq_p,bbq_n) v(emf_p,emf_n)
.endc
.end
