module asdec_dec2to4_cmos_inv (A, B, I0, I1, I2, I3);

	input A, B;
	output I0, I1, I2, I3;

	assign I0 = A | B;
	assign I1 = A | ~B;
	assign I2 = ~A | B;
	assign I3 = ~A | ~B;

endmodule
