* kinrx baseband TIA
.subckt tia INP INN AOP AON OUTP OUTN CMC IBIAS CF_ON BIAS_EN VDD VSS

* BIAS
* IBIAS is shared by the I and Q amplifiers, so this diode and its twin in
* the other channel form one reference for both tails. Separate references
* let the two loops cross over at different frequencies under mismatch.
* Units are 2u/2u, long for matching.
* four 2.5 uA units take this channel's 10 uA share
xbias IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=4
* With EN low only NMOS off leakage would hold IBIAS, and the mirrors multiply it.
xstandby IBIAS BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* two units feed the sink reference
xsinkfeed VBN IBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=2
* a quarter of an input sink, four times its degeneration
xsinkref VBN VBN SREF VSS sg13_lv_nmos w=20u l=2u ng=2
xsinkrefdeg1 SREF SREF1 VSS rppd w=1u l=28u b=0
xsinkrefdeg2 SREF1 SREF2 VSS rppd w=1u l=28u b=0
xsinkrefdeg3 SREF2 SREF3 VSS rppd w=1u l=28u b=0
xsinkrefdeg4 SREF3 VSS VSS rppd w=1u l=28u b=0

* INPUT SINKS
* 20 uA. The 7.2 kohm source resistor takes most of the headroom, which
* halves the sink noise and cuts its 1/f by five. It is sized for 30 mV of
* drain margin over Vdsat at -40 C with the inputs at 0.23 V.
xsinkp INP VBN SP VSS sg13_lv_nmos w=80u l=2u ng=8
xsinkdegp SP VSS VSS rppd w=1u l=28u b=0
xsinkn INN VBN SN VSS sg13_lv_nmos w=80u l=2u ng=8
xsinkdegn SN VSS VSS rppd w=1u l=28u b=0

* FIRST STAGE
* 72 units, 180 uA, because the pair thermal noise sets the floor; 288 um2
* of gate holds the I and Q tails to 0.2 % (one sigma) of each other
xtail TAIL IBIAS VDD VDD sg13_lv_pmos w=144u l=2u ng=72
* weak inversion at 90 uA, 4800 um2 of gate per side for 1/f
xinp XN INP TAIL TAIL sg13_lv_pmos w=4000u l=1.2u ng=400
xinn XP INN TAIL TAIL sg13_lv_pmos w=4000u l=1.2u ng=400
* wide for a low Vgs, which leaves room for the degeneration
xloadp XP XG LP VSS sg13_lv_nmos w=384u l=2u ng=48
xloadn XN XG LN VSS sg13_lv_nmos w=384u l=2u ng=48
* 1.5 kohm, 0.13 V at 90 uA; 93 um2 each, because their mismatch sets the I/Q phase at 10 MHz
xloaddegp LP VSS VSS rppd w=4u l=23.2u b=0
xloaddegn LN VSS VSS rppd w=4u l=23.2u b=0

* FIRST STAGE COMMON MODE
* The load gates sense XP and XN through 200 kohm per side. This holds the
* first stage outputs at the load Vgs plus the degeneration drop.
xsensep1 XP XP1 VSS rppd w=0.5u l=96u b=0
xsensep2 XP1 XP2 VSS rppd w=0.5u l=96u b=0
xsensep3 XP2 XP3 VSS rppd w=0.5u l=96u b=0
xsensep4 XP3 XG VSS rppd w=0.5u l=96u b=0
xsensen1 XN XN1 VSS rppd w=0.5u l=96u b=0
xsensen2 XN1 XN2 VSS rppd w=0.5u l=96u b=0
xsensen3 XN2 XN3 VSS rppd w=0.5u l=96u b=0
xsensen4 XN3 XG VSS rppd w=0.5u l=96u b=0

* SECOND STAGE
* The drivers do not mirror the loads, because their gates sit a degeneration
* drop above the load Vgs. They are sized for 42 uA at that level, which keeps
* the cmfb amplifier balanced (a 64 uA output source). The current follows the
* bias within 15 % over the corners. Larger drivers would match the I and Q
* second stages better, but their gate capacitance on XP costs TIA phase margin.
xdrivep AOP XP VSS VSS sg13_lv_nmos w=17u l=2u ng=4
xdriven AON XN VSS VSS sg13_lv_nmos w=17u l=2u ng=4
* twelve units of the cmfb output diode, long for low 1/f
xsourcep AOP CMC VDD VDD sg13_lv_pmos w=96u l=2u ng=12
xsourcen AON CMC VDD VDD sg13_lv_pmos w=96u l=2u ng=12

* MILLER COMPENSATION
* 5.5 kohm, zero near the output pole with the inputs open
xnullp XP NULLP VSS rppd w=1u l=21u b=0
xnulln XN NULLN VSS rppd w=1u l=21u b=0
* 10 pF in two units, for the loop gain at 650 kHz with the larger pair gm
xmillerp1 NULLP AOP cap_cmim w=58u l=58u
xmillerp2 NULLP AOP cap_cmim w=58u l=58u
xmillern1 NULLN AON cap_cmim w=58u l=58u
xmillern2 NULLN AON cap_cmim w=58u l=58u

* FEEDBACK NETWORK
* Current into INP lowers OUTP and raises OUTN.
* Rf 7.5 kohm sets the gain near 18.5 dB with the 655 ohm series resistors
xrfp OUTP INP VSS rppd w=1u l=29u b=0
xrfn OUTN INN VSS rppd w=1u l=29u b=0
* Cf 30 pF, 13.3 pF fixed in two units; the input shunt below lifts the closed-loop corner by 4 to 13 %
xcfp1 OUTP INP cap_cmim w=66.6u l=66.6u
xcfp2 OUTP INP cap_cmim w=66.6u l=66.6u
xcfn1 OUTN INN cap_cmim w=66.6u l=66.6u
xcfn2 OUTN INN cap_cmim w=66.6u l=66.6u

* SWITCHED CF
* 16.7 pF in three units, 56 % of Cf, leaves in the 2 Mbps mode. The IF division pulls harder at the higher corner,
* so half of Cf would not double it.
xcfp3 OUTP CSP cap_cmim w=60.9u l=60.9u
xcfp4 OUTP CSP cap_cmim w=60.9u l=60.9u
xcfp5 OUTP CSP cap_cmim w=60.9u l=60.9u
xcfn3 OUTN CSN cap_cmim w=60.9u l=60.9u
xcfn4 OUTN CSN cap_cmim w=60.9u l=60.9u
xcfn5 OUTN CSN cap_cmim w=60.9u l=60.9u
* on the virtual-ground side, where the swing is smallest
xcfswp CSP CF_ON INP VSS sg13_lv_nmos w=40u l=0.13u ng=8
xcfswn CSN CF_ON INN VSS sg13_lv_nmos w=40u l=0.13u ng=8
* A long channel, always on, gives the open section its DC level.
xcfdcp CSP VDD INP VSS sg13_lv_nmos w=0.15u l=10u ng=1
xcfdcn CSN VDD INN VSS sg13_lv_nmos w=0.15u l=10u ng=1

* INPUT SHUNT
* 90 ohm into 15 pF across the inputs and 60 to 120 pF from each side to VSS holds the
* inputs low at the 10 MHz offset, where the loop has run out of gain, and is 3 kohm or more
* differential at the channel corner. It takes the mixer current that the amplifier
* can no longer sink there, and damps the input impedance peak that sets the margin with the LO
* stopped.
xdampp INP DP VSS rppd w=5.6u l=1.7u b=0
xdampn INN DN VSS rppd w=5.6u l=1.7u b=0
* 15 pF in four units, alternated to balance the bottom plate. The floating part holds the
* margin at the cold corners, where the MOS part below is weakest.
xcdamp1 DP DN cap_cmim w=50u l=50u
xcdamp2 DN DP cap_cmim w=50u l=50u
xcdamp3 DP DN cap_cmim w=50u l=50u
xcdamp4 DN DP cap_cmim w=50u l=50u
* NMOS capacitors with the gate on the node and the channel on VSS, so no supply ripple reaches
* the inputs and the gate leaks nothing. With the inputs at 0.24 to 0.45 V they are only
* moderately inverted, 0.55 to 1.16 fF/um2 from slow_cold to fast_hot, and 2 um long so the
* channel still follows at 10 MHz there. A gate on VDD leaked 19 uA at fast_hot.
xcdampp VSS DP VSS VSS sg13_lv_nmos w=5000u l=2u ng=250
xcdampn VSS DN VSS VSS sg13_lv_nmos w=5000u l=2u ng=250

.ends tia
