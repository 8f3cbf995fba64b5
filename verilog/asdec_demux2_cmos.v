`timescale 1ns / 1ps

module asdec_demux2_cmos (A, S, Y0, Y1);

	input A, S;
	output Y0, Y1;

	assign Y0 = A & ~S;
	assign Y1 = A & S;

	// SPECIFY, written by asdec.verilog from asdec_periphery_typ_1p20V_25C.lib
	specify
		if (!S) (A => Y0) = (0.1010, 0.0810);
		if (A) (S => Y0) = (0.1208, 0.0987);
		if (S) (A => Y1) = (0.0983, 0.0807);
		if (A) (S => Y1) = (0.0931, 0.0764);
	endspecify

endmodule
