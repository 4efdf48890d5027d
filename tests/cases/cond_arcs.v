// One cond_xor between ports.
module cond_arcs (A, B, Y);
  input A;
  input B;
  output Y;

  cond_xor u1 (.A(A), .B(B), .Y(Y));
endmodule
