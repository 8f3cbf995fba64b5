`timescale 1ns / 1ps

module asdec_dec2to4_hpi (A, B, I0, I1, I2, I3);

	input A, B;
	output I0, I1, I2, I3;

	assign I0 = A | B;
	assign I1 = A | ~B;
	assign I2 = ~A | B;
	assign I3 = ~A | ~B;

	// SPECIFY, written by asdec.verilog from asdec_typ_1p20V_25C.lib
	specify
		if (!B) (A => I0) = (0.0697, 0.0633);
		if (!A) (B => I0) = (0.0156, 0.0202);
		if (B) (A => I1) = (0.0511, 0.0395);
		if (!A) (B => I1) = (0.0347, 0.0324);
		if (!B) (A => I2) = (0.0331, 0.0308);
		if (A) (B => I2) = (0.0189, 0.0173);
		if (B) (A => I3) = (0.0510, 0.0658);
		if (A) (B => I3) = (0.0543, 0.0707);
	endspecify

endmodule
