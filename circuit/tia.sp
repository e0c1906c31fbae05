* kinrx baseband TIA
.subckt tia INP INN AOP AON OUTP OUTN CMC IBIAS VDD VSS

* BIAS
* two 5 uA units take the 10 uA bias current
xbias IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* one 5 uA unit feeds the sink reference
xsinkfeed VBN IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1
* a quarter of an input sink
xsinkref VBN VBN VSS VSS sg13_lv_nmos w=10u l=2u ng=1

* INPUT SINKS
* 20 uA with Vdsat near 0.1 V at -40 C, 80 um2 of gate for 1/f
xsinkp INP VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=4
xsinkn INN VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=4

* FIRST STAGE
* twelve 5 uA units, 60 uA
xtail TAIL IBIAS VDD VDD sg13_lv_pmos w=24u l=1u ng=12
* 200 um2 of gate per side for 1/f, short and wide for gm
xinp XN INP TAIL TAIL sg13_lv_pmos w=400u l=0.5u ng=40
xinn XP INN TAIL TAIL sg13_lv_pmos w=400u l=0.5u ng=40
* two second stage units, 30 uA each
xloadp XP XG VSS VSS sg13_lv_nmos w=24u l=2u ng=4
xloadn XN XG VSS VSS sg13_lv_nmos w=24u l=2u ng=4

* FIRST STAGE COMMON MODE
* The load gates sense XP and XN through 200 kohm per side. This holds the
* first stage outputs at the load Vgs, so the second stage mirrors the loads.
xsensep1 XP XP1 VSS rppd w=0.5u l=96u b=0
xsensep2 XP1 XP2 VSS rppd w=0.5u l=96u b=0
xsensep3 XP2 XP3 VSS rppd w=0.5u l=96u b=0
xsensep4 XP3 XG VSS rppd w=0.5u l=96u b=0
xsensen1 XN XN1 VSS rppd w=0.5u l=96u b=0
xsensen2 XN1 XN2 VSS rppd w=0.5u l=96u b=0
xsensen3 XN2 XN3 VSS rppd w=0.5u l=96u b=0
xsensen4 XN3 XG VSS rppd w=0.5u l=96u b=0

* SECOND STAGE
* three load units, 45 uA
xdrivep AOP XP VSS VSS sg13_lv_nmos w=36u l=2u ng=6
xdriven AON XN VSS VSS sg13_lv_nmos w=36u l=2u ng=6
* twelve 5 uA units of the cmfb output diode, short for a fast CMC node
xsourcep AOP CMC VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12
xsourcen AON CMC VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12

* MILLER COMPENSATION
* 3.4 kohm puts the zero near the output pole with the inputs open
xnullp XP NULLP VSS rppd w=1u l=13u b=0
xnulln XN NULLN VSS rppd w=1u l=13u b=0
* 4 pF
xmillerp NULLP AOP cap_cmim w=52u l=52u
xmillern NULLN AON cap_cmim w=52u l=52u

* FEEDBACK NETWORK
* Current into INP lowers OUTP and raises OUTN.
* Rf 10 kohm sets the gain with the 1.3 kohm series resistors
xrfp OUTP INP VSS rppd w=1u l=38.7u b=0
xrfn OUTN INN VSS rppd w=1u l=38.7u b=0
* Cf 20.6 pF in four units, sized for the closed-loop corner
xcfp1 OUTP INP cap_cmim w=58.5u l=58.5u
xcfp2 OUTP INP cap_cmim w=58.5u l=58.5u
xcfp3 OUTP INP cap_cmim w=58.5u l=58.5u
xcfp4 OUTP INP cap_cmim w=58.5u l=58.5u
xcfn1 OUTN INN cap_cmim w=58.5u l=58.5u
xcfn2 OUTN INN cap_cmim w=58.5u l=58.5u
xcfn3 OUTN INN cap_cmim w=58.5u l=58.5u
xcfn4 OUTN INN cap_cmim w=58.5u l=58.5u

.ends tia
