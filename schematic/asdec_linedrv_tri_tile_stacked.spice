* Two copies of asdec_linedrv_tri, the upper mirrored so that VDD meets VDD
.include asdec_linedrv_tri.spice
.subckt asdec_linedrv_tri_tile_stacked A_0 OE_0 Z_0 A_1 OE_1 Z_1 VDD VSS
X0 A_0 OE_0 Z_0 VDD VSS asdec_linedrv_tri
X1 A_1 OE_1 Z_1 VDD VSS asdec_linedrv_tri
.ends
