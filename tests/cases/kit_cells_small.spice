* pin order of three kit cells, as in the kit's sg13g2_stdcell.spice
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nor2b_2 Y A B_N VDD VSS
.ends
