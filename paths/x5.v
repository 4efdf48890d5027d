// Path x5, eight cells: nand3_1 B and a21oi_2 B1 alternating, every side input held.
module x5 (in, tie_hi, tie_lo, out);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;

  sg13g2_nand3_1 u1 (.B(in), .Y(n1), .A(tie_hi), .C(tie_hi));
  sg13g2_a21oi_2 u2 (.B1(n1), .Y(n2), .A1(tie_lo), .A2(tie_lo));
  sg13g2_nand3_1 u3 (.B(n2), .Y(n3), .A(tie_hi), .C(tie_hi));
  sg13g2_a21oi_2 u4 (.B1(n3), .Y(n4), .A1(tie_lo), .A2(tie_lo));
  sg13g2_nand3_1 u5 (.B(n4), .Y(n5), .A(tie_hi), .C(tie_hi));
  sg13g2_a21oi_2 u6 (.B1(n5), .Y(n6), .A1(tie_lo), .A2(tie_lo));
  sg13g2_nand3_1 u7 (.B(n6), .Y(n7), .A(tie_hi), .C(tie_hi));
  sg13g2_a21oi_2 u8 (.B1(n7), .Y(out), .A1(tie_lo), .A2(tie_lo));
endmodule
