module three_cells (clk, rst_n, a, b, q);
  input clk;
  input rst_n;
  input a;
  input b;
  output q;
  wire nand_out;
  wire inv_out;
  sg13g2_nand2_1 gate_nand (.A(a), .B(b), .Y(nand_out));
  sg13g2_inv_1 gate_inv (.A(nand_out), .Y(inv_out));
  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(inv_out), .RESET_B(rst_n), .Q(q));
endmodule
