`timescale 1ns / 1ps

module asdec_dec2to4_cmos_inv (A, B, I0, I1, I2, I3);

	input A, B;
	output I0, I1, I2, I3;

	assign I0 = A | B;
	assign I1 = A | ~B;
	assign I2 = ~A | B;
	assign I3 = ~A | ~B;

	// SPECIFY, written by asdec.verilog from asdec_typ_1p20V_25C.lib
	specify
		if (!B) (A => I0) = (0.0912, 0.1159);
		if (!A) (B => I0) = (0.0884, 0.1125);
		if (B) (A => I1) = (0.0916, 0.1159);
		if (!A) (B => I1) = (0.0507, 0.0662);
		if (!B) (A => I2) = (0.0530, 0.0715);
		if (A) (B => I2) = (0.0883, 0.1129);
		if (B) (A => I3) = (0.0533, 0.0692);
		if (A) (B => I3) = (0.0510, 0.0658);
	endspecify

endmodule
