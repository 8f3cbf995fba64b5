* Two copies of asdec_dec2to4_lpi, beside
.include asdec_dec2to4_lpi.spice
.subckt asdec_dec2to4_lpi_tile_beside A_0 B_0 I0_0 I1_0 I2_0 I3_0 A_1 B_1 I0_1 I1_1 I2_1 I3_1 VDD VSS
X0 A_0 B_0 I0_0 I1_0 I2_0 I3_0 VDD VSS asdec_dec2to4_lpi
X1 A_1 B_1 I0_1 I1_1 I2_1 I3_1 VDD VSS asdec_dec2to4_lpi
.ends
