module unknown_cell (a, y);
  input a;
  output y;
  nokit_inv_1 gate_inv (.A(a), .Y(y));
endmodule
