// Two pairs: d0/d0_n from the converters, c0s0/c0s0_n from chain0_stage0.
module pairs (pre, in0, out0, out1);
  input pre, in0;
  output out0, out1;

  wire d0, d0_n;
  sg13g2_nor2b_1 convert0_true (.A(pre), .B_N(in0), .Y(d0));
  sg13g2_nor2_1 convert0_false (.A(pre), .B(in0), .Y(d0_n));

  wire c0s0, c0s0_n;
  sdmlp_and2_1 chain0_stage0 (.A(d0), .A_N(d0_n), .B(d0), .B_N(d0_n), .Y(c0s0), .Y_N(c0s0_n));
  sg13g2_buf_1 capture0 (.A(c0s0), .X(out0));
  sg13g2_buf_1 capture1 (.A(c0s0_n), .X(out1));
endmodule
