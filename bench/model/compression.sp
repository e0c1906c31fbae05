kinrx behavioural model, low range, tones 250 kHz and 1 MHz above the LO swept in level
.include ../lib/stimulus.sp
.param level=-30 fin=250e3
.include ../lib/inchannel.sp
.include kinrx_fit.mod
.param rate=0

ndut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx_fit

.control
pre_osdi kinrx.osdi
* Output on a 5 ns grid
option interp
save v(bbi_p) v(bbi_n)
foreach tone 250e3 1e6
  alterparam fin=$tone
  foreach level -30 -8 -4 -2 0 2
    alterparam level=$level
    reset
    tran 5n 5u 0 10p
    wrdata sweep_{$tone}_{$level}.txt v(bbi_p,bbi_n)
  end
end
.endc
.end
