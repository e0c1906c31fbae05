* Two levels of MIM with a known total: 2 x (10 x 20) + 3 x 50 x 50 + 75 x 75 = 13525 um2
.subckt leaf A B
xc1 A B cap_cmim w=10u l=20u
xc2 A B cap_cmim w=10u l=20u
.ends
.subckt mid A B
x1 A B leaf
xc3 A B cap_cmim w=50u l=50u
xc4 A B cap_cmim w=50u l=50u
xc5 A B cap_cmim w=50u l=50u
.ends
.subckt top A B
x1 A B mid
xbig A B cap_cmim w=75u
+ l=75u
xr A B 0 rppd w=1u l=2u
.ends
