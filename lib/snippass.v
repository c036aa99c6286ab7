// type: leap_xor2
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : leap_xor2_1
//   cell_description : snip-pass pass-transistor cell
//   specify delays   : Liberty cell_rise/cell_fall at slew 0.6408 ns / load 0.108 pF
//*****************************************************************

module leap_xor2_1 (X, A, B);

	output X;
	input A, B;

	// Function

	assign X = (A^B);

	// Timing

	specify
		if ((B == 1'b0))
			(posedge A => (X : A)) = (1.17995,0.804785);
		if ((B == 1'b0))
			(negedge A => (X : A)) = (1.17995,0.804785);
		if ((B == 1'b1))
			(posedge A => (X : A)) = (1.05759,0.897227);
		if ((B == 1'b1))
			(negedge A => (X : A)) = (1.05759,0.897227);
		ifnone
			(posedge A => (X : A)) = (1.17995,0.897227);
		ifnone
			(negedge A => (X : A)) = (1.17995,0.897227);
		if ((A == 1'b0))
			(posedge B => (X : B)) = (0.77123,0.859906);
		if ((A == 1'b0))
			(negedge B => (X : B)) = (0.77123,0.859906);
		if ((A == 1'b1))
			(posedge B => (X : B)) = (1.02652,0.974669);
		if ((A == 1'b1))
			(negedge B => (X : B)) = (1.02652,0.974669);
		ifnone
			(posedge B => (X : B)) = (1.02652,0.974669);
		ifnone
			(negedge B => (X : B)) = (1.02652,0.974669);
	endspecify

endmodule
`endcelldefine

