* kinrx antenna transformer model
.subckt xfmr ANT_P ANT_N RF_P RF_N

* PRIMARY
* 2 turns, 3.2 ohm split evenly to keep the model symmetric
rprip ANT_P prip 1.6
lpri prip prin 1.56n
rprin prin ANT_N 1.6

* SECONDARY
* 6 turns, 18 ohm split evenly
rsecp RF_P secp 9
lsec secp secn 11.6n
rsecn secn RF_N 9

* COUPLING
* Dots are on ANT_P and RF_P, so RF_P is in phase with ANT_P.
* No DC path is added on the secondary. It takes its level from the mixer
* switches, and the operating point with every switch off still solves on
* device leakage.
kcore lpri lsec 0.85
.ends
