* asdec_linedrv_tri with an sg13g2_inv_1 beside it on both sides
.include asdec_linedrv_tri.spice
.subckt asdec_linedrv_tri_tile_kit A OE Z A_L0 Y_L0 A_R0 Y_R0 VDD VSS
X0 A OE Z VDD VSS asdec_linedrv_tri
XL0 Y_L0 A_L0 VDD VSS sg13g2_inv_1
XR0 Y_R0 A_R0 VDD VSS sg13g2_inv_1
.ends
