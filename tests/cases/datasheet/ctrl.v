module ctrl (A, Y);
  input A;
  output Y;
  wire n1;
  sg13g2_inv_x u1 (
    .A(A),
    .Y(n1)
  );
  sg13g2_inv_x \u2.x  (
    .A(n1),
    .Y(Y)
  );
  sg13g2_flop_x u3 (
    .D(n1)
  );
endmodule
