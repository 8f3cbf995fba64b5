`timescale 1ns / 1ps

module asdec_linedrv_tri (A, OE, Z);

	input A, OE;
	output Z;

	assign Z = OE ? A : 1'bz;

	// SPECIFY, written by asdec.verilog from asdec_periphery_typ_1p20V_25C.lib
	specify
		if (OE) (A => Z) = (0.1198, 0.1160);
		(OE => Z) = (0.1199, 0.1498, 0.0699, 0.1199, 0.0462, 0.1498);
	endspecify

endmodule
