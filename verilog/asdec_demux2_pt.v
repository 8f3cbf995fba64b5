`timescale 1ns / 1ps

module asdec_demux2_pt (A, S, Y0, Y1);

	input A, S;
	output Y0, Y1;

	assign Y0 = A & ~S;
	assign Y1 = A & S;

endmodule
