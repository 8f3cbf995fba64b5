`timescale 1ns / 1ps

module asdec_dec2to4_lpi (A, B, I0, I1, I2, I3);

	input A, B;
	output I0, I1, I2, I3;

	assign I0 = A | B;
	assign I1 = A | ~B;
	assign I2 = ~A | B;
	assign I3 = ~A | ~B;

	// SPECIFY, written by asdec.verilog from asdec_typ_1p20V_25C.lib
	specify
		if (!B) (A => I0) = (0.0756, 0.0692);
		if (!A) (B => I0) = (0.0151, 0.0206);
		if (B) (A => I1) = (0.0553, 0.0385);
		if (!A) (B => I1) = (0.0347, 0.0324);
		if (!B) (A => I2) = (0.0332, 0.0309);
		if (A) (B => I2) = (0.0198, 0.0169);
		if (B) (A => I3) = (0.0394, 0.0842);
		if (A) (B => I3) = (0.0350, 0.0423);
	endspecify

endmodule
