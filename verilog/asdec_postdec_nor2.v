`timescale 1ns / 1ps

module asdec_postdec_nor2 (A, B, Y);

	input A, B;
	output Y;

	assign Y = ~(A | B);

	// SPECIFY, written by asdec.verilog from asdec_periphery_typ_1p20V_25C.lib
	specify
		if (!B) (A => Y) = (0.0835, 0.0454);
		if (!A) (B => Y) = (0.0904, 0.0486);
	endspecify

endmodule
