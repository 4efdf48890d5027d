// Path x1e, eight cells: inv_8 and nand3_1 A alternating, the nand3_1 side inputs held high.
module x1e (in, tie_hi, tie_lo, out);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;

  sg13g2_inv_8 u1 (.A(in), .Y(n1));
  sg13g2_nand3_1 u2 (.A(n1), .Y(n2), .B(tie_hi), .C(tie_hi));
  sg13g2_inv_8 u3 (.A(n2), .Y(n3));
  sg13g2_nand3_1 u4 (.A(n3), .Y(n4), .B(tie_hi), .C(tie_hi));
  sg13g2_inv_8 u5 (.A(n4), .Y(n5));
  sg13g2_nand3_1 u6 (.A(n5), .Y(n6), .B(tie_hi), .C(tie_hi));
  sg13g2_inv_8 u7 (.A(n6), .Y(n7));
  sg13g2_nand3_1 u8 (.A(n7), .Y(out), .B(tie_hi), .C(tie_hi));
endmodule
