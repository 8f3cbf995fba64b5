`timescale 1ns / 1ps

module asdec_postdec_nand2 (A, B, Y);

	input A, B;
	output Y;

	assign Y = ~(A & B);

	// SPECIFY, written by asdec.verilog from asdec_periphery_typ_1p20V_25C.lib
	specify
		if (B) (A => Y) = (0.0512, 0.0660);
		if (A) (B => Y) = (0.0549, 0.0716);
	endspecify

endmodule
