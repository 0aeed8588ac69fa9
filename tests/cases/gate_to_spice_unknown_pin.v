module tiny(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 g1 (
    .A(a),
    .Z(y)
  );
endmodule
