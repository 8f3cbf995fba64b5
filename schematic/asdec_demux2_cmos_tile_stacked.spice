* Two copies of asdec_demux2_cmos, the upper mirrored so that VSS meets VSS
.include asdec_demux2_cmos.spice
.subckt asdec_demux2_cmos_tile_stacked A_0 S_0 Y0_0 Y1_0 A_1 S_1 Y0_1 Y1_1 VDD VSS
X0 A_0 S_0 Y0_0 Y1_0 VDD VSS asdec_demux2_cmos
X1 A_1 S_1 Y0_1 Y1_1 VDD VSS asdec_demux2_cmos
.ends
