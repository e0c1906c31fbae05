kinrx bias start-up with the outputs forced to VDD until enable, both VDD ramps, EN high and EN late, both rates
.include lib/stimulus.sp

.option method=gear reltol=1e-4
.model force sw vt=0.5 vh=0.1 ron=200 roff=1e12

* Bias, control and core with the LO held low. Both TIA outputs of the bias feed IB_CORE, the first through IB_BIAS and the meter.
.subckt rx_start VDD EN RATE HOLD BBI_P BBI_N BBQ_P BBQ_N VCMREF IB_CORE IB_BIAS
xctrl EN VDD RATE bias_en bias_enb att_on cf_on VDD 0 ctrl
xbias bias_en bias_enb IB_BIAS IB_CORE ib_cmi ib_cmq VCMREF VDD 0 bias
xcore rf_p rf_n 0 0 0 0 BBI_P BBI_N BBQ_P BBQ_N BBI_P BBI_N BBQ_P BBQ_N
+ cmi cmi cmq cmq IB_CORE ib_cmi ib_cmq VCMREF att_on cf_on bias_en VDD 0 kinrx_core
xload BBI_P BBI_N BBQ_P BBQ_N bb_load
* Outputs held at VDD until release
s1 VDD BBI_P HOLD 0 force
s2 VDD BBI_N HOLD 0 force
s3 VDD BBQ_P HOLD 0 force
s4 VDD BBQ_N HOLD 0 force
.ends rx_start

* A: 10 ns ramp, EN with VDD, 1 Mbps
vdda vdda 0 pwl(0 0 10n {vdd})
vha ha 0 pwl(0 1 20n 1 21n 0)
xa vdda vdda 0 ha oaip oain oaqp oaqn vcma iba_c iba_b rx_start
vma iba_c iba_b 0

* B: 10 us ramp, EN with VDD, 2 Mbps
vddb vddb 0 pwl(0 0 10u {vdd})
vhb hb 0 pwl(0 1 10u 1 10.01u 0)
xb vddb vddb vddb hb obip obin obqp obqn vcmb ibb_c ibb_b rx_start
vmb ibb_c ibb_b 0

* C: 10 ns ramp, EN late, 2 Mbps
vddc vddc 0 pwl(0 0 10n {vdd})
venc enc 0 pwl(0 0 1u 0 1.01u {vdd})
vhc hc 0 pwl(0 1 1u 1 1.01u 0)
xc vddc enc vddc hc ocip ocin ocqp ocqn vcmc ibc_c ibc_b rx_start
vmc ibc_c ibc_b 0

* D: 10 us ramp, EN late, 1 Mbps
vddd vddd 0 pwl(0 0 10u {vdd})
vend end 0 pwl(0 0 11u 0 11.01u {vdd})
vhd hd 0 pwl(0 1 11u 1 11.01u 0)
xd vddd end 0 hd odip odin odqp odqn vcmd ibd_c ibd_b rx_start
vmd ibd_c ibd_b 0

.tran 2n 20u
.control
save all
run
wrdata startup.txt i(vma) i(vmb) i(vmc) i(vmd) v(vcma) v(vcmb) v(vcmc) v(vcmd)
+ v(oaip) v(oain) v(oaqp) v(oaqn) v(obip) v(obin) v(obqp) v(obqn)
+ v(ocip) v(ocin) v(ocqp) v(ocqn) v(odip) v(odin) v(odqp) v(odqn)
.endc
.end
