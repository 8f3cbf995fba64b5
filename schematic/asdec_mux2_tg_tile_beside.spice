* Two copies of asdec_mux2_tg, beside
.include asdec_mux2_tg.spice
.subckt asdec_mux2_tg_tile_beside A0_0 A1_0 S_0 Y_0 A0_1 A1_1 S_1 Y_1 VDD VSS
X0 A0_0 A1_0 S_0 Y_0 VDD VSS asdec_mux2_tg
X1 A0_1 A1_1 S_1 Y_1 VDD VSS asdec_mux2_tg
.ends
