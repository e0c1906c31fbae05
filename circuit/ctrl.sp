* kinrx control decode
.subckt ctrl EN RANGE BIAS_EN BIAS_ENB ATT_ON VDD VSS
xbuf BIAS_EN EN VDD VSS sg13g2_buf_1
xinv BIAS_ENB EN VDD VSS sg13g2_inv_1
* ATT_ON = EN and not RANGE
xatt ATT_ON RANGE EN VDD VSS sg13g2_nor2b_1
.ends
