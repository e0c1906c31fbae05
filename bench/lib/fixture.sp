* Baseband fixture: the core with bias and control, the I switches held on, and R_term
* across RF_P and RF_N in place of the transformer. R_term is set from the .ac of the transformer
* sub-bench (nodes tp, tn) before the fixture is simulated.

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd}
vrate rate 0 {rate*vdd}
xlo lo_0 lo_90 lo_180 lo_270 lo_held
xctrl en range rate bias_en bias_enb att_on cf_on vdd 0 ctrl
xbias bias_en bias_enb ib_tia ib_tia ib_cmi ib_cmq vcmref vdd 0 bias
rterm rf_p rf_n 680
xload bbi_p bbi_n bbq_p bbq_n bb_load

* Transformer with its 100 ohm antenna, seen from the secondary
xxfmr tant_p tant_n tp tn xfmr
rant tant_p tant_n 100
rantdc tant_p 0 1g
rsecdc tp 0 1g
iz tn tp dc 0 ac 1
