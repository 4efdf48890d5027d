// Path x4, eight cells: a21oi_2 B1 and nand3_1 B alternating, every side input held.
module x4 (in, tie_hi, tie_lo, out);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;

  sg13g2_a21oi_2 u1 (.B1(in), .Y(n1), .A1(tie_lo), .A2(tie_lo));
  sg13g2_nand3_1 u2 (.B(n1), .Y(n2), .A(tie_hi), .C(tie_hi));
  sg13g2_a21oi_2 u3 (.B1(n2), .Y(n3), .A1(tie_lo), .A2(tie_lo));
  sg13g2_nand3_1 u4 (.B(n3), .Y(n4), .A(tie_hi), .C(tie_hi));
  sg13g2_a21oi_2 u5 (.B1(n4), .Y(n5), .A1(tie_lo), .A2(tie_lo));
  sg13g2_nand3_1 u6 (.B(n5), .Y(n6), .A(tie_hi), .C(tie_hi));
  sg13g2_a21oi_2 u7 (.B1(n6), .Y(n7), .A1(tie_lo), .A2(tie_lo));
  sg13g2_nand3_1 u8 (.B(n7), .Y(out), .A(tie_hi), .C(tie_hi));
endmodule
