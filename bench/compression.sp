kinrx low-range compression on transistors, an in-channel tone at one level
.include ../circuit/xfmr.sp
.include ../circuit/kinrx.sp
.include lib/stimulus.sp
* level.sp defines the level in dBm and the tone's offset fin; `make compression` writes it beside the deck
.include level.sp
.include lib/inchannel.sp
.param rate=0

xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx

.control
option interp
save v(bbi_p) v(bbi_n)
tran 5n 5u 0 10p
wrdata out.txt v(bbi_p,bbi_n)
.endc
.end
