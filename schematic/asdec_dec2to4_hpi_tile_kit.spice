* asdec_dec2to4_hpi with an sg13g2_inv_1 beside each row on both sides
.include asdec_dec2to4_hpi.spice
.subckt asdec_dec2to4_hpi_tile_kit A B I0 I1 I2 I3 A_L0 Y_L0 A_L1 Y_L1 A_L2 Y_L2 A_L3 Y_L3 A_R0 Y_R0 A_R1 Y_R1 A_R2 Y_R2 A_R3 Y_R3 VDD VSS
X0 A B I0 I1 I2 I3 VDD VSS asdec_dec2to4_hpi
XL0 Y_L0 A_L0 VDD VSS sg13g2_inv_1
XL1 Y_L1 A_L1 VDD VSS sg13g2_inv_1
XL2 Y_L2 A_L2 VDD VSS sg13g2_inv_1
XL3 Y_L3 A_L3 VDD VSS sg13g2_inv_1
XR0 Y_R0 A_R0 VDD VSS sg13g2_inv_1
XR1 Y_R1 A_R1 VDD VSS sg13g2_inv_1
XR2 Y_R2 A_R2 VDD VSS sg13g2_inv_1
XR3 Y_R3 A_R3 VDD VSS sg13g2_inv_1
.ends
