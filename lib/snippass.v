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
			(posedge A => (Y : A)) = (0.936465,0.677808);
		if ((B == 1'b0))
			(negedge A => (Y : A)) = (0.936465,0.677808);
		if ((B == 1'b1))
			(posedge A => (Y : A)) = (1.04823,0.854026);
		if ((B == 1'b1))
			(negedge A => (Y : A)) = (1.04823,0.854026);
		ifnone
			(posedge A => (Y : A)) = (1.04823,0.854026);
		ifnone
			(negedge A => (Y : A)) = (1.04823,0.854026);
		if ((A == 1'b0))
			(posedge B => (Y : B)) = (0.894295,0.939518);
		if ((A == 1'b0))
			(negedge B => (Y : B)) = (0.894295,0.939518);
		if ((A == 1'b1))
			(posedge B => (Y : B)) = (0.621167,0.80261);
		if ((A == 1'b1))
			(negedge B => (Y : B)) = (0.621167,0.80261);
		ifnone
			(posedge B => (Y : B)) = (0.894295,0.939518);
		ifnone
			(negedge B => (Y : B)) = (0.894295,0.939518);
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
			(posedge A => (X : A)) = (1.17945,0.799721);
		if ((B == 1'b0))
			(negedge A => (X : A)) = (1.17945,0.799721);
		if ((B == 1'b1))
			(posedge A => (X : A)) = (1.05314,0.896802);
		if ((B == 1'b1))
			(negedge A => (X : A)) = (1.05314,0.896802);
		ifnone
			(posedge A => (X : A)) = (1.17945,0.896802);
		ifnone
			(negedge A => (X : A)) = (1.17945,0.896802);
		if ((A == 1'b0))
			(posedge B => (X : B)) = (0.770534,0.85706);
		if ((A == 1'b0))
			(negedge B => (X : B)) = (0.770534,0.85706);
		if ((A == 1'b1))
			(posedge B => (X : B)) = (1.02809,0.973955);
		if ((A == 1'b1))
			(negedge B => (X : B)) = (1.02809,0.973955);
		ifnone
			(posedge B => (X : B)) = (1.02809,0.973955);
		ifnone
			(negedge B => (X : B)) = (1.02809,0.973955);
	endspecify

endmodule
`endcelldefine

