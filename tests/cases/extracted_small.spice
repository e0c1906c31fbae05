* two fingers of one device, turned opposite ways, one other device and three wiring capacitors
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=0.5u pre_layout=0
X2 A B G VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 A VSS 2.0f
C1 A B 0.2f
C2 B G 0.6f
.ends
