* The behavioural model on the benches' nets, in the port order of model/kinrx.va
ndut ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx_fit
