// Path r2, five cells: nand3_1, then three xor2_1 held at both side levels around an inv_8.
module r2 (in, tie_hi, tie_lo, out);
  input in;
  input tie_hi;
  input tie_lo;
  output out;
  wire n1, n2, n3, n4;

  sg13g2_nand3_1 u1 (.A(in), .B(tie_hi), .C(tie_hi), .Y(n1));
  sg13g2_xor2_1 u2 (.A(n1), .B(tie_lo), .X(n2));
  sg13g2_inv_8 u3 (.A(n2), .Y(n3));
  sg13g2_xor2_1 u4 (.A(tie_lo), .B(n3), .X(n4));
  sg13g2_xor2_1 u5 (.A(n4), .B(tie_hi), .X(out));
endmodule
