* Two copies of asdec_postdec_nand2, beside
.include asdec_postdec_nand2.spice
.subckt asdec_postdec_nand2_tile_beside A_0 B_0 Y_0 A_1 B_1 Y_1 VDD VSS
X0 A_0 B_0 Y_0 VDD VSS asdec_postdec_nand2
X1 A_1 B_1 Y_1 VDD VSS asdec_postdec_nand2
.ends
