`timescale 1ns / 1ps

module asdec_dec2to4_cmos (A, B, D0, D1, D2, D3);

	input A, B;
	output D0, D1, D2, D3;

	assign D0 = ~(A | B);
	assign D1 = ~(A | ~B);
	assign D2 = ~(~A | B);
	assign D3 = ~(~A | ~B);

	// SPECIFY, written by asdec.verilog from asdec_typ_1p20V_25C.lib
	specify
		if (!B) (A => D0) = (0.0867, 0.0471);
		if (!A) (B => D0) = (0.0828, 0.0451);
		if (B) (A => D1) = (0.0874, 0.0469);
		if (!A) (B => D1) = (0.1200, 0.0925);
		if (!B) (A => D2) = (0.1264, 0.0961);
		if (A) (B => D2) = (0.0833, 0.0452);
		if (B) (A => D3) = (0.1266, 0.0960);
		if (A) (B => D3) = (0.1197, 0.0927);
	endspecify

endmodule
