// Path p6, one cell of each kind: nand3_1, a21oi_2, mux2_1 (A0), xor2_1, nor2b_1 and inv_8.
module p6 (in, tie_hi, tie_lo, out);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  wire n1, n2, n3, n4, n5;

  sg13g2_nand3_1 u1 (.A(tie_hi), .B(in), .C(tie_hi), .Y(n1));
  sg13g2_a21oi_2 u2 (.A1(tie_lo), .A2(tie_hi), .B1(n1), .Y(n2));
  sg13g2_mux2_1 u3 (.A0(n2), .A1(tie_hi), .S(tie_lo), .X(n3));
  sg13g2_xor2_1 u4 (.A(tie_hi), .B(n3), .X(n4));
  sg13g2_nor2b_1 u5 (.A(tie_lo), .B_N(n4), .Y(n5));
  sg13g2_inv_8 u6 (.A(n5), .Y(out));
endmodule
