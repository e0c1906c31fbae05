* TIA input network of the model, as a fixture: differential r3 + l3 across c1 and r1 + (l1 || r2),
* split into two halves about CM
.subckt tia_input A B CM r1=530 l1=10u r2=210 c1=15p r3=72 l3=118u
ra A a1 {r1/2}
la a1 CM {l1/2}
rla a1 CM {r2/2}
ca A CM {2*c1}
rca A a3 {r3/2}
lca a3 CM {l3/2}
rb B b1 {r1/2}
lb b1 CM {l1/2}
rlb b1 CM {r2/2}
cb B CM {2*c1}
rcb B b3 {r3/2}
lcb b3 CM {l3/2}
.ends tia_input
