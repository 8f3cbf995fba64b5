* Two copies of asdec_mux2_tg, the upper mirrored so that VDD meets VDD
.include asdec_mux2_tg.spice
.subckt asdec_mux2_tg_tile_stacked A0_0 A1_0 S_0 Y_0 A0_1 A1_1 S_1 Y_1 VDD VSS
X0 A0_0 A1_0 S_0 Y_0 VDD VSS asdec_mux2_tg
X1 A0_1 A1_1 S_1 Y_1 VDD VSS asdec_mux2_tg
.ends
