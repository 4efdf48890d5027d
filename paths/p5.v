// Path p5, the shortest: inv_8, nand3_1, nor2b_1, a21oi_2 and xor2_1.
module p5 (in, tie_hi, tie_lo, out);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  wire n1, n2, n3, n4;

  sg13g2_inv_8 u1 (.A(in), .Y(n1));
  sg13g2_nand3_1 u2 (.A(n1), .B(tie_hi), .C(tie_hi), .Y(n2));
  sg13g2_nor2b_1 u3 (.A(n2), .B_N(tie_hi), .Y(n3));
  sg13g2_a21oi_2 u4 (.A1(n3), .A2(tie_hi), .B1(tie_lo), .Y(n4));
  sg13g2_xor2_1 u5 (.A(n4), .B(tie_lo), .X(out));
endmodule
