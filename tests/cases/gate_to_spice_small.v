module tiny(a, b, clk, y, q);
  input a;
  input b;
  input clk;
  output y;
  output q;
  wire n1;
  wire [1:0] bus;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 g2 (
    .Y(bus[1]),
    .A(n1)
  );
  sky130_fd_sc_hd__dfxtp_1 \r1$q  (
    .CLK(clk),
    .D(bus[1]),
    .Q(q)
  );
  assign y = bus[1];
endmodule
