// Path x1f, eight cells: nand3_1 A and inv_8 alternating, the nand3_1 side inputs held high.
module x1f (in, tie_hi, tie_lo, out);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;

  sg13g2_nand3_1 u1 (.A(in), .Y(n1), .B(tie_hi), .C(tie_hi));
  sg13g2_inv_8 u2 (.A(n1), .Y(n2));
  sg13g2_nand3_1 u3 (.A(n2), .Y(n3), .B(tie_hi), .C(tie_hi));
  sg13g2_inv_8 u4 (.A(n3), .Y(n4));
  sg13g2_nand3_1 u5 (.A(n4), .Y(n5), .B(tie_hi), .C(tie_hi));
  sg13g2_inv_8 u6 (.A(n5), .Y(n6));
  sg13g2_nand3_1 u7 (.A(n6), .Y(n7), .B(tie_hi), .C(tie_hi));
  sg13g2_inv_8 u8 (.A(n7), .Y(out));
endmodule
