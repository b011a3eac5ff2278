// Routed netlist of a two-gate block, in the flow's format.
module small (A,
    B,
    Y,
    Y_N);
 input A;
 input B;
 output Y;
 output Y_N;

 wire net1;

 sg13g2_nand2b_1 _0_ (.Y(net1),
    .B(B),
    .A_N(A));
 sg13g2_inv_1 _1_ (.Y(Y),
    .A(net1));
 sg13g2_buf_1 output1 (.A(net1),
    .X(Y_N));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_2 ();
endmodule
