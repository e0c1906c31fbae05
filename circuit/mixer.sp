* kinrx passive quadrature mixer
.subckt mixer RF_P RF_N LO_0 LO_90 LO_180 LO_270 IFI_P IFI_N IFQ_P IFQ_N LEGP LEGN VSS

* TANK
* 2 x 130 fF tunes the secondary to 2.44 GHz together with the parasitics.
* The pair is mirrored to balance the bottom plate parasitic.
xctankp RF_P RF_N cap_cmim w=9.25u l=9.25u
xctankn RF_N RF_P cap_cmim w=9.25u l=9.25u

* SERIES RESISTORS
* 655 ohm, half the first cut, because the series resistors set the passive noise.
* 2 um wide for leg matching
xrsp RF_P LEGP VSS rppd w=2u l=4.8u b=0
xrsn RF_N LEGN VSS rppd w=2u l=4.8u b=0

* I SWITCHES
* 48 um keeps ron below 65 ohm at ss and 1.08 V with the source at VCMREF (0.23 V cold, 0.35 V hot)
xsw0p LEGP LO_0 IFI_P VSS sg13_lv_nmos w=48u l=0.13u ng=12
xsw0n LEGN LO_0 IFI_N VSS sg13_lv_nmos w=48u l=0.13u ng=12
xsw180p LEGP LO_180 IFI_N VSS sg13_lv_nmos w=48u l=0.13u ng=12
xsw180n LEGN LO_180 IFI_P VSS sg13_lv_nmos w=48u l=0.13u ng=12

* Q SWITCHES
xsw90p LEGP LO_90 IFQ_P VSS sg13_lv_nmos w=48u l=0.13u ng=12
xsw90n LEGN LO_90 IFQ_N VSS sg13_lv_nmos w=48u l=0.13u ng=12
xsw270p LEGP LO_270 IFQ_N VSS sg13_lv_nmos w=48u l=0.13u ng=12
xsw270n LEGN LO_270 IFQ_P VSS sg13_lv_nmos w=48u l=0.13u ng=12

* RF REMOVAL
* 3 pF (22 ohm at 2.44 GHz), bottom plate on VSS
xcifip IFI_P VSS cap_cmim w=44.7u l=44.7u
xcifin IFI_N VSS cap_cmim w=44.7u l=44.7u
xcifqp IFQ_P VSS cap_cmim w=44.7u l=44.7u
xcifqn IFQ_N VSS cap_cmim w=44.7u l=44.7u
.ends
