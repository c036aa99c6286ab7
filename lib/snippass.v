// type: leap_mux2
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : leap_mux2_1
//   cell_description : snip-pass pass-transistor cell
//   specify delays   : Liberty cell_rise/cell_fall at slew 0.6408 ns / load 0.108 pF
//*****************************************************************

module leap_mux2_1 (X, A0, A1, S);

	output X;
	input A0, A1, S;

	// Function

	assign X = (A0&~S)|(A1&S);

	// Timing

	specify
		(posedge A0 => (X : A0)) = (0.538746,0.801835);
		(negedge A0 => (X : A0)) = (0.538746,0.801835);
		(posedge A1 => (X : A1)) = (0.541839,0.796651);
		(negedge A1 => (X : A1)) = (0.541839,0.796651);
		if ((A0 == 1'b0) && (A1 == 1'b1))
			(posedge S => (X : S)) = (0.964921,0.68743);
		if ((A0 == 1'b0) && (A1 == 1'b1))
			(negedge S => (X : S)) = (0.964921,0.68743);
		if ((A0 == 1'b1) && (A1 == 1'b0))
			(posedge S => (X : S)) = (0.79439,0.677148);
		if ((A0 == 1'b1) && (A1 == 1'b0))
			(negedge S => (X : S)) = (0.79439,0.677148);
		ifnone
			(posedge S => (X : S)) = (0.964921,0.68743);
		ifnone
			(negedge S => (X : S)) = (0.964921,0.68743);
	endspecify

endmodule
`endcelldefine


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
			(posedge A => (Y : A)) = (0.924816,0.672858);
		if ((B == 1'b0))
			(negedge A => (Y : A)) = (0.924816,0.672858);
		if ((B == 1'b1))
			(posedge A => (Y : A)) = (1.03495,0.841678);
		if ((B == 1'b1))
			(negedge A => (Y : A)) = (1.03495,0.841678);
		ifnone
			(posedge A => (Y : A)) = (1.03495,0.841678);
		ifnone
			(negedge A => (Y : A)) = (1.03495,0.841678);
		if ((A == 1'b0))
			(posedge B => (Y : B)) = (0.884353,0.932431);
		if ((A == 1'b0))
			(negedge B => (Y : B)) = (0.884353,0.932431);
		if ((A == 1'b1))
			(posedge B => (Y : B)) = (0.603804,0.794502);
		if ((A == 1'b1))
			(negedge B => (Y : B)) = (0.603804,0.794502);
		ifnone
			(posedge B => (Y : B)) = (0.884353,0.932431);
		ifnone
			(negedge B => (Y : B)) = (0.884353,0.932431);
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
			(posedge A => (X : A)) = (1.15091,0.775303);
		if ((B == 1'b0))
			(negedge A => (X : A)) = (1.15091,0.775303);
		if ((B == 1'b1))
			(posedge A => (X : A)) = (1.01916,0.886505);
		if ((B == 1'b1))
			(negedge A => (X : A)) = (1.01916,0.886505);
		ifnone
			(posedge A => (X : A)) = (1.15091,0.886505);
		ifnone
			(negedge A => (X : A)) = (1.15091,0.886505);
		if ((A == 1'b0))
			(posedge B => (X : B)) = (0.721016,0.839027);
		if ((A == 1'b0))
			(negedge B => (X : B)) = (0.721016,0.839027);
		if ((A == 1'b1))
			(posedge B => (X : B)) = (1.01503,0.963864);
		if ((A == 1'b1))
			(negedge B => (X : B)) = (1.01503,0.963864);
		ifnone
			(posedge B => (X : B)) = (1.01503,0.963864);
		ifnone
			(negedge B => (X : B)) = (1.01503,0.963864);
	endspecify

endmodule
`endcelldefine

