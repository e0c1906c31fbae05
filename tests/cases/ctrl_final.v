module ctrl_small (A_IN,
    Y_OUT,
    Z_OUT);
 input A_IN;
 output Y_OUT;
 output Z_OUT;

 wire net1;

 sg13g2_buf_1 input1 (.A(A_IN),
    .X(net1));
 sg13g2_nor2b_2 _1_ (.A(net1),
    .B_N(A_IN),
    .Y(Z_OUT));
 sg13g2_inv_1 _0_ (.Y(Y_OUT),
    .A(net1));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_antennanp ANTENNA_1 (.A(net1));
endmodule
