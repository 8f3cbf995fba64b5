`timescale 1ns / 1ps

module asdec_dec2to4_lp (A, B, D0, D1, D2, D3);

	input A, B;
	output D0, D1, D2, D3;

	assign D0 = ~A & ~B;
	assign D1 = ~A & B;
	assign D2 = A & ~B;
	assign D3 = A & B;

	// SPECIFY, written by asdec.verilog from asdec_typ_1p20V_25C.lib
	specify
		if (!B) (A => D0) = (0.1014, 0.0350);
		if (!A) (B => D0) = (0.0504, 0.0328);
		if (B) (A => D1) = (0.0330, 0.0308);
		if (!A) (B => D1) = (0.0148, 0.0213);
		if (!B) (A => D2) = (0.0432, 0.0608);
		if (A) (B => D2) = (0.0345, 0.0321);
		if (B) (A => D3) = (0.0630, 0.0834);
		if (A) (B => D3) = (0.0191, 0.0168);
	endspecify

endmodule
