// One nand2_b_arc between ports.
module missing_arc (A, B, Y);
  input A;
  input B;
  output Y;

  nand2_b_arc u1 (.A(A), .B(B), .Y(Y));
endmodule
