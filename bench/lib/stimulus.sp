* Bench stimulus: LO phases, RF source, output loads

* LO: four 25% phases through 50 ohm, 20 ps edges, 50% points a quarter apart, rail to rail unless level is given
.subckt lo_quad LO_0 LO_90 LO_180 LO_270 flo=2.44e9 level={vdd}
.param period={1/flo} edge=20p width={period/4-edge}
v0 s0 0 pulse(0 {level} {0*period/4} {edge} {edge} {width} {period})
v90 s90 0 pulse(0 {level} {1*period/4} {edge} {edge} {width} {period})
v180 s180 0 pulse(0 {level} {2*period/4} {edge} {edge} {width} {period})
v270 s270 0 pulse(0 {level} {3*period/4} {edge} {edge} {width} {period})
r0 s0 LO_0 50
r90 s90 LO_90 50
r180 s180 LO_180 50
r270 s270 LO_270 50
.ends lo_quad

* LO held: LO_0 high, the other phases low, through 50 ohm
.subckt lo_held LO_0 LO_90 LO_180 LO_270
v0 s0 0 {vdd}
r0 s0 LO_0 50
r90 LO_90 0 50
r180 LO_180 0 50
r270 LO_270 0 50
.ends lo_held

* LO low: every phase low through 50 ohm, so all eight switches are off
.subckt lo_low LO_0 LO_90 LO_180 LO_270
r0 LO_0 0 50
r90 LO_90 0 50
r180 LO_180 0 50
r270 LO_270 0 50
.ends lo_low

* RF: a 100 ohm differential source; EMF is the open-circuit amplitude, so the matched port sees EMF/2
.subckt rf_source ANT_P ANT_N EMF_P EMF_N frf=2.45e9 emf=2.828e-3
vp EMF_P 0 sin(0 {emf/2} {frf})
vn EMF_N 0 sin(0 {-emf/2} {frf})
rp EMF_P ANT_P 50
rn EMF_N ANT_N 50
.ends rf_source

* Baseband loads: 100 fF on each output
.subckt bb_load BBI_P BBI_N BBQ_P BBQ_N
c1 BBI_P 0 100f
c2 BBI_N 0 100f
c3 BBQ_P 0 100f
c4 BBQ_N 0 100f
.ends bb_load
