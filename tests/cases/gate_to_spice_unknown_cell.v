module tiny(a, y);
  input a;
  output y;
  nokit__inv_1 g1 (
    .A(a),
    .Y(y)
  );
endmodule
