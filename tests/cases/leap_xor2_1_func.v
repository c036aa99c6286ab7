// Tiny functional model of leap_xor2_1 for the simulation-stage test (the real model comes
// from the views stage).
module leap_xor2_1 (input A, input B, output X);
  assign X = A ^ B;
endmodule
