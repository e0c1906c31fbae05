kinrx behavioural model, low range, a tone 250 kHz above the LO swept in level
.include ../lib/stimulus.sp
.param level=-30
.include ../lib/inchannel.sp
.include kinrx_fit.mod

ndut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx_fit

.control
pre_osdi kinrx.osdi
* Output on a 5 ns grid: the tone is 250 kHz
option interp
save v(bbi_p) v(bbi_n)
foreach level -30 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4
  alterparam level=$level
  reset
  tran 5n 5u 0 10p
  wrdata sweep_{$level}.txt v(bbi_p,bbi_n)
end
.endc
.end
