* TIA input network of the model, as a fixture: differential r3 + l3 across r4 + c1 and
* r1 + (l1 || r2), split into two halves about CM
.subckt tia_input A B CM r1=547 l1=9.5u r2=296 c1=16p r3=72 l3=117u r4=140
ra A a1 {r1/2}
la a1 CM {l1/2}
rla a1 CM {r2/2}
rca A a4 {r4/2}
ca a4 CM {2*c1}
rla3 A a3 {r3/2}
la3 a3 CM {l3/2}
rb B b1 {r1/2}
lb b1 CM {l1/2}
rlb b1 CM {r2/2}
rcb B b4 {r4/2}
cb b4 CM {2*c1}
rlb3 B b3 {r3/2}
lb3 b3 CM {l3/2}
.ends tia_input
