* asdec_mux2_tg with an sg13g2_inv_1 beside it on both sides
.include asdec_mux2_tg.spice
.subckt asdec_mux2_tg_tile_kit A0 A1 S Y A_L0 Y_L0 A_R0 Y_R0 VDD VSS
X0 A0 A1 S Y VDD VSS asdec_mux2_tg
XL0 Y_L0 A_L0 VDD VSS sg13g2_inv_1
XR0 Y_R0 A_R0 VDD VSS sg13g2_inv_1
.ends
