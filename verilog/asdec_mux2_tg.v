`timescale 1ns / 1ps

module asdec_mux2_tg (A0, A1, S, Y);

	input A0, A1, S;
	output Y;

	assign Y = S ? A1 : A0;

	// SPECIFY, written by asdec.verilog from asdec_periphery_typ_1p20V_25C.lib
	specify
		(A0 => Y) = (0.0197, 0.0225);
		(A1 => Y) = (0.0224, 0.0213);
		if (!A0 && A1) (S => Y) = (0.0507, 0.0542);
		if (A0 && !A1) (S => Y) = (0.0342, 0.0319);
	endspecify

endmodule
