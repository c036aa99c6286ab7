// type: leap_xnor2
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : leap_xnor2_1
//   cell_description : snip-pass pass-transistor cell
//   specify delays   : Liberty cell_rise/cell_fall at slew 0.6408 ns / load 0.108 pF
//*****************************************************************

module leap_xnor2_1 (Y, A, B);

	output Y;
	input A, B;

	// Function

	assign Y = ~(A^B);

	// Timing

	specify
		if ((B == 1'b0))
			(posedge A => (Y : A)) = (0.910481,0.666741);
		if ((B == 1'b0))
			(negedge A => (Y : A)) = (0.910481,0.666741);
		if ((B == 1'b1))
			(posedge A => (Y : A)) = (1.0289,0.838119);
		if ((B == 1'b1))
			(negedge A => (Y : A)) = (1.0289,0.838119);
		ifnone
			(posedge A => (Y : A)) = (1.0289,0.838119);
		ifnone
			(negedge A => (Y : A)) = (1.0289,0.838119);
		if ((A == 1'b0))
			(posedge B => (Y : B)) = (0.871402,0.926963);
		if ((A == 1'b0))
			(negedge B => (Y : B)) = (0.871402,0.926963);
		if ((A == 1'b1))
			(posedge B => (Y : B)) = (0.598509,0.790659);
		if ((A == 1'b1))
			(negedge B => (Y : B)) = (0.598509,0.790659);
		ifnone
			(posedge B => (Y : B)) = (0.871402,0.926963);
		ifnone
			(negedge B => (Y : B)) = (0.871402,0.926963);
	endspecify

endmodule
`endcelldefine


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
			(posedge A => (X : A)) = (1.14456,0.771109);
		if ((B == 1'b0))
			(negedge A => (X : A)) = (1.14456,0.771109);
		if ((B == 1'b1))
			(posedge A => (X : A)) = (1.01197,0.883143);
		if ((B == 1'b1))
			(negedge A => (X : A)) = (1.01197,0.883143);
		ifnone
			(posedge A => (X : A)) = (1.14456,0.883143);
		ifnone
			(negedge A => (X : A)) = (1.14456,0.883143);
		if ((A == 1'b0))
			(posedge B => (X : B)) = (0.732793,0.837444);
		if ((A == 1'b0))
			(negedge B => (X : B)) = (0.732793,0.837444);
		if ((A == 1'b1))
			(posedge B => (X : B)) = (0.992139,0.956236);
		if ((A == 1'b1))
			(negedge B => (X : B)) = (0.992139,0.956236);
		ifnone
			(posedge B => (X : B)) = (0.992139,0.956236);
		ifnone
			(negedge B => (X : B)) = (0.992139,0.956236);
	endspecify

endmodule
`endcelldefine

