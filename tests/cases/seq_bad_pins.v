// Cell with a missing pin
module small(A, Y);
  input A;
  output Y;
  sg13g2_nand2_1 _0_ (
    .A(A),
    .Y(Y)
  );
endmodule
