kinrx bias block alone, loaded by the core's mirror inputs, both VDD ramps, enable with VDD and late
.option method=gear reltol=1e-4

* Mirror inputs of the core: the two TIA diodes on the joined I and Q outputs, a CMFB diode on each CMFB output
.subckt core_inputs VDD TIA CMI CMQ
xtiai TIA TIA VDD VDD sg13_lv_pmos w=8u l=2u ng=4
xtiaq TIA TIA VDD VDD sg13_lv_pmos w=8u l=2u ng=4
xcmi CMI CMI VDD VDD sg13_lv_pmos w=4u l=1u ng=2
xcmq CMQ CMQ VDD VDD sg13_lv_pmos w=4u l=1u ng=2
.ends core_inputs

* One start: the block and its load. The enables come through 2 kohm, so the block's gates see
* a finite edge as they would from the decode.
.subckt start VDD EN ENB VCMREF TIA CMI CMQ IB_I IB_Q IB_CMI IB_CMQ
ren EN bias_en 2k
renb ENB bias_enb 2k
xbias bias_en bias_enb IB_I IB_Q IB_CMI IB_CMQ VCMREF VDD 0 bias
xload VDD TIA CMI CMQ core_inputs
.ends start

* A: 10 ns ramp, enable with VDD
vdda vdda 0 pwl(0 0 10n {vdd})
xa vdda vdda 0 vcma tiaa cmia cmqa ia_i ia_q ia_cmi ia_cmq start
vma_i tiaa ia_i 0
vma_q tiaa ia_q 0
vma_cmi cmia ia_cmi 0
vma_cmq cmqa ia_cmq 0

* B: 10 us ramp, enable with VDD
vddb vddb 0 pwl(0 0 10u {vdd})
xb vddb vddb 0 vcmb tiab cmib cmqb ib_i ib_q ib_cmi ib_cmq start
vmb_i tiab ib_i 0
vmb_q tiab ib_q 0
vmb_cmi cmib ib_cmi 0
vmb_cmq cmqb ib_cmq 0

* C: 10 ns ramp, enable at 1 us with 100 ps edges
vddc vddc 0 pwl(0 0 10n {vdd})
venc enc 0 pwl(0 0 1u 0 1.0001u {vdd})
venbc enbc 0 pwl(0 0 10n {vdd} 1u {vdd} 1.0001u 0)
xc vddc enc enbc vcmc tiac cmic cmqc ic_i ic_q ic_cmi ic_cmq start
vmc_i tiac ic_i 0
vmc_q tiac ic_q 0
vmc_cmi cmic ic_cmi 0
vmc_cmq cmqc ic_cmq 0

* D: 10 us ramp, enable at 11 us
vddd vddd 0 pwl(0 0 10u {vdd})
vend end 0 pwl(0 0 11u 0 11.0001u {vdd})
venbd enbd 0 pwl(0 0 10u {vdd} 11u {vdd} 11.0001u 0)
xd vddd end enbd vcmd tiad cmid cmqd id_i id_q id_cmi id_cmq start
vmd_i tiad id_i 0
vmd_q tiad id_q 0
vmd_cmi cmid id_cmi 0
vmd_cmq cmqd id_cmq 0

.tran 2n 16u
.control
run
wrdata bias_alone.txt i(vma_i) i(vma_q) i(vma_cmi) i(vma_cmq) i(vmb_i) i(vmb_q) i(vmb_cmi) i(vmb_cmq)
+ i(vmc_i) i(vmc_q) i(vmc_cmi) i(vmc_cmq) i(vmd_i) i(vmd_q) i(vmd_cmi) i(vmd_cmq)
+ v(vcma) v(vcmb) v(vcmc) v(vcmd)
.endc
.end
