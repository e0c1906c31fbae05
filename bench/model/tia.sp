kinrx TIAs for the model: output common mode, supply current and DC transfer, every switch off
.include ../../circuit/xfmr.sp
.include ../../circuit/kinrx.sp
.include ../lib/stimulus.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
* Low range, whose swing limit the model takes, though the TIAs see no range
vrange range 0 0
xlo lo_0 lo_90 lo_180 lo_270 lo_low
xant ant_p ant_n emf_p emf_n rf_source frf=2.45g emf=0
xdut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx
xload bbi_p bbi_n bbq_p bbq_n bb_load

* Differential current into the I virtual grounds: in at IFI_P, out at IFI_N
iinj xdut.xcore.ifi_n xdut.xcore.ifi_p dc 0

.control
op
let vcm_out = (v(bbi_p)+v(bbi_n))/2
let idd_out = -i(vdd)
print vcm_out idd_out
dc iinj -100u 100u 2u
wrdata dc.txt v(bbi_p,bbi_n)
.endc
.end
