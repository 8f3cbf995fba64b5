* asdec_postdec_nor2 with an sg13g2_inv_1 beside it on both sides
.include asdec_postdec_nor2.spice
.subckt asdec_postdec_nor2_tile_kit A B Y A_L0 Y_L0 A_R0 Y_R0 VDD VSS
X0 A B Y VDD VSS asdec_postdec_nor2
XL0 Y_L0 A_L0 VDD VSS sg13g2_inv_1
XR0 Y_R0 A_R0 VDD VSS sg13g2_inv_1
.ends
