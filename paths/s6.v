// Path s6, five cells: two xor2_1 with a side input held low, then nand3_1, a21oi_2 and nor2b_1.
module s6 (in, tie_hi, tie_lo, out);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  wire n1, n2, n3, n4;

  sg13g2_xor2_1 u1 (.A(in), .B(tie_lo), .X(n1));
  sg13g2_xor2_1 u2 (.A(tie_lo), .B(n1), .X(n2));
  sg13g2_nand3_1 u3 (.A(tie_hi), .B(n2), .C(tie_hi), .Y(n3));
  sg13g2_a21oi_2 u4 (.A1(tie_hi), .A2(n3), .B1(tie_lo), .Y(n4));
  sg13g2_nor2b_1 u5 (.A(n4), .B_N(tie_hi), .Y(out));
endmodule
