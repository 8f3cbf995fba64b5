* asdec_demux2_cmos with an sg13g2_inv_1 beside each row on both sides
.include asdec_demux2_cmos.spice
.subckt asdec_demux2_cmos_tile_kit A S Y0 Y1 A_L0 Y_L0 A_L1 Y_L1 A_R0 Y_R0 A_R1 Y_R1 VDD VSS
X0 A S Y0 Y1 VDD VSS asdec_demux2_cmos
XL0 Y_L0 A_L0 VDD VSS sg13g2_inv_1
XL1 Y_L1 A_L1 VDD VSS sg13g2_inv_1
XR0 Y_R0 A_R0 VDD VSS sg13g2_inv_1
XR1 Y_R1 A_R1 VDD VSS sg13g2_inv_1
.ends
