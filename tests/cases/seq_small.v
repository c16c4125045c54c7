// Small mapped netlist for the SPICE view tests
module small(B, CLK, A, Q, Y);
  input [1:0] B;
  input CLK;
  input A;
  output Q;
  output [1:0] Y;
  wire _0_;
  wire tie;
  wire \g[0].n ;
  assign _0_ = \g[0].n ;
  sg13g2_tiehi _1_ (
    .L_HI(tie)
  );
  sg13g2_nand2_1 \g[0].u_nand  (
    .A(A),
    .B(B[1]),
    .Y(\g[0].n )
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(CLK),
    .D(_0_),
    .Q(Q),
    .RESET_B(tie)
  );
  sg13g2_and2_1 _3_ (
    .A(B[0]),
    .B(1'b1),
    .X(Y[0])
  );
  sg13g2_inv_1 _4_ (
    .A(Q),
    .Y(Y[1])
  );
endmodule
