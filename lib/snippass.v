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
			(posedge A => (Y : A)) = (0.909957,0.668195);
		if ((B == 1'b0))
			(negedge A => (Y : A)) = (0.909957,0.668195);
		if ((B == 1'b1))
			(posedge A => (Y : A)) = (1.03074,0.843429);
		if ((B == 1'b1))
			(negedge A => (Y : A)) = (1.03074,0.843429);
		ifnone
			(posedge A => (Y : A)) = (1.03074,0.843429);
		ifnone
			(negedge A => (Y : A)) = (1.03074,0.843429);
		if ((A == 1'b0))
			(posedge B => (Y : B)) = (0.882028,0.932853);
		if ((A == 1'b0))
			(negedge B => (Y : B)) = (0.882028,0.932853);
		if ((A == 1'b1))
			(posedge B => (Y : B)) = (0.596384,0.790447);
		if ((A == 1'b1))
			(negedge B => (Y : B)) = (0.596384,0.790447);
		ifnone
			(posedge B => (Y : B)) = (0.882028,0.932853);
		ifnone
			(negedge B => (Y : B)) = (0.882028,0.932853);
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
			(posedge A => (X : A)) = (1.15359,0.779542);
		if ((B == 1'b0))
			(negedge A => (X : A)) = (1.15359,0.779542);
		if ((B == 1'b1))
			(posedge A => (X : A)) = (1.02584,0.885399);
		if ((B == 1'b1))
			(negedge A => (X : A)) = (1.02584,0.885399);
		ifnone
			(posedge A => (X : A)) = (1.15359,0.885399);
		ifnone
			(negedge A => (X : A)) = (1.15359,0.885399);
		if ((A == 1'b0))
			(posedge B => (X : B)) = (0.741068,0.841731);
		if ((A == 1'b0))
			(negedge B => (X : B)) = (0.741068,0.841731);
		if ((A == 1'b1))
			(posedge B => (X : B)) = (1.00078,0.960119);
		if ((A == 1'b1))
			(negedge B => (X : B)) = (1.00078,0.960119);
		ifnone
			(posedge B => (X : B)) = (1.00078,0.960119);
		ifnone
			(negedge B => (X : B)) = (1.00078,0.960119);
	endspecify

endmodule
`endcelldefine

