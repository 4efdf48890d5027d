// Path p8, eight cells, with inv_8 driving a21oi_2 and two side branches.
module p8 (in, tie_hi, tie_lo, out, side1, side2);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  output side1;
  output side2;
  wire n1, n2, n3, n4, n5, n6, n7;

  sg13g2_xor2_1 u1 (.A(in), .B(tie_hi), .X(n1));
  sg13g2_mux2_1 u2 (.A0(tie_lo), .A1(tie_hi), .S(n1), .X(n2));
  sg13g2_nand3_1 u3 (.A(tie_hi), .B(tie_hi), .C(n2), .Y(n3));
  sg13g2_inv_8 u4 (.A(n3), .Y(n4));
  sg13g2_a21oi_2 u5 (.A1(tie_hi), .A2(n4), .B1(tie_lo), .Y(n5));
  sg13g2_nor2b_1 u6 (.A(n5), .B_N(tie_hi), .Y(n6));
  sg13g2_mux2_1 u7 (.A0(tie_lo), .A1(n6), .S(tie_hi), .X(n7));
  sg13g2_xor2_1 u8 (.A(tie_lo), .B(n7), .X(out));

  // side branches of n4
  sg13g2_nand3_1 s1 (.A(n4), .B(tie_hi), .C(tie_hi), .Y(side1));
  sg13g2_xor2_1 s2 (.A(n4), .B(tie_hi), .X(side2));
endmodule
