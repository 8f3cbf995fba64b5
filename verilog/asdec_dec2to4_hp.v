module asdec_dec2to4_hp (A, B, D0, D1, D2, D3);

	input A, B;
	output D0, D1, D2, D3;

	assign D0 = ~A & ~B;
	assign D1 = ~A & B;
	assign D2 = A & ~B;
	assign D3 = A & B;

endmodule
