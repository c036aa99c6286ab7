// Functional model of the F/G cell of Logic families for cell design, 2.2.1, fig. 2.31, written by hand
// from its minterm lists over x1 x2 x3 (x1 the most significant bit), not from the spec:
// F = sum m(2,5,6,7), G = sum m(4,5,6).
module leap_fg_1 (F, G, X1, X2, X3);
  output F, G;
  input X1, X2, X3;
  assign F = (~X1 &  X2 & ~X3) | ( X1 & ~X2 &  X3) | ( X1 &  X2 & ~X3) | ( X1 &  X2 &  X3);
  assign G = ( X1 & ~X2 & ~X3) | ( X1 & ~X2 &  X3) | ( X1 &  X2 & ~X3);
endmodule
