`timescale 1ns / 1ps

module asdec_dec2to4_hp (A, B, D0, D1, D2, D3);

	input A, B;
	output D0, D1, D2, D3;

	assign D0 = ~A & ~B;
	assign D1 = ~A & B;
	assign D2 = A & ~B;
	assign D3 = A & B;

	// SPECIFY, written by asdec.verilog from asdec_typ_1p20V_25C.lib
	specify
		if (!B) (A => D0) = (0.0828, 0.0452);
		if (!A) (B => D0) = (0.0885, 0.0478);
		if (B) (A => D1) = (0.0328, 0.0307);
		if (!A) (B => D1) = (0.0156, 0.0199);
		if (!B) (A => D2) = (0.0442, 0.0548);
		if (A) (B => D2) = (0.0345, 0.0321);
		if (B) (A => D3) = (0.0575, 0.0752);
		if (A) (B => D3) = (0.0188, 0.0171);
	endspecify

endmodule
