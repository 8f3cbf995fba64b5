* Two copies of asdec_dec2to4_hp, stacked
.include asdec_dec2to4_hp.spice
.subckt asdec_dec2to4_hp_tile_stacked A_0 B_0 D0_0 D1_0 D2_0 D3_0 A_1 B_1 D0_1 D1_1 D2_1 D3_1 VDD VSS
X0 A_0 B_0 D0_0 D1_0 D2_0 D3_0 VDD VSS asdec_dec2to4_hp
X1 A_1 B_1 D0_1 D1_1 D2_1 D3_1 VDD VSS asdec_dec2to4_hp
.ends
