* kinrx TIA common-mode feedback
.subckt cmfb OUTP OUTN VCMREF CMC IBIAS BIAS_EN VDD VSS

* BIAS
* two 5 uA units take the 10 uA bias current
xbias IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* holds the mirror off with EN low
xstandby IBIAS BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* two units, 10 uA
xtail TAIL IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* one unit, same chain as the TIA sink reference
xrepfeed VBN IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1
* same device and degeneration as the TIA sink reference
xrepref VBN VBN RREF VSS sg13_lv_nmos w=20u l=2u ng=2
xreprefdeg1 RREF RREF1 VSS rppd w=1u l=28u b=0
xreprefdeg2 RREF1 RREF2 VSS rppd w=1u l=28u b=0
xreprefdeg3 RREF2 RREF3 VSS rppd w=1u l=28u b=0
xreprefdeg4 RREF3 VSS VSS rppd w=1u l=28u b=0

* SENSE AND LIFT
* The replica sink holds SENSE 5 uA times 30 kohm below the output common
* mode, which is the 20 uA input sink current times Rf. Each leg is eight Rf
* units and the sink is a quarter of an input sink, so the lift tracks.
xsensep1 OUTP SP1 VSS rppd w=1u l=29u b=0
xsensep2 SP1 SP2 VSS rppd w=1u l=29u b=0
xsensep3 SP2 SP3 VSS rppd w=1u l=29u b=0
xsensep4 SP3 SP4 VSS rppd w=1u l=29u b=0
xsensep5 SP4 SP5 VSS rppd w=1u l=29u b=0
xsensep6 SP5 SP6 VSS rppd w=1u l=29u b=0
xsensep7 SP6 SP7 VSS rppd w=1u l=29u b=0
xsensep8 SP7 SENSE VSS rppd w=1u l=29u b=0
xsensen1 OUTN SN1 VSS rppd w=1u l=29u b=0
xsensen2 SN1 SN2 VSS rppd w=1u l=29u b=0
xsensen3 SN2 SN3 VSS rppd w=1u l=29u b=0
xsensen4 SN3 SN4 VSS rppd w=1u l=29u b=0
xsensen5 SN4 SN5 VSS rppd w=1u l=29u b=0
xsensen6 SN5 SN6 VSS rppd w=1u l=29u b=0
xsensen7 SN6 SN7 VSS rppd w=1u l=29u b=0
xsensen8 SN7 SENSE VSS rppd w=1u l=29u b=0
* a quarter of a TIA input sink with four times its degeneration, 5 uA
xrepsink SENSE VBN RS VSS sg13_lv_nmos w=20u l=2u ng=2
xrepsinkdeg1 RS RS1 VSS rppd w=1u l=28u b=0
xrepsinkdeg2 RS1 RS2 VSS rppd w=1u l=28u b=0
xrepsinkdeg3 RS2 RS3 VSS rppd w=1u l=28u b=0
xrepsinkdeg4 RS3 VSS VSS rppd w=1u l=28u b=0

* ERROR AMPLIFIER
* wide for gm at 5 uA with the gates near 0.2 V
xsense SENSEOUT SENSE TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=2
xref REFOUT VCMREF TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=2
* low Vgs leaves drain room for the pair at -40 C
xsensediode SENSEOUT SENSEOUT VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xrefdiode REFOUT REFOUT VSS VSS sg13_lv_nmos w=8u l=4u ng=1

* OUTPUT
* With the outputs near VDD the sense side is off and CMC rises to VDD.
* The TIA output sources then turn off and the input sinks pull the outputs
* down through Rf, so no stable high state exists.
* long for ratio accuracy at CMC levels up to 0.9 V
xcopy CMC SENSEOUT VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* one 5 uA unit of the TIA output sources
xoutdiode CMC CMC VDD VDD sg13_lv_pmos w=8u l=2u ng=1
* holds the TIA output sources off with EN low
xstandbycmc CMC BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

.ends cmfb
