* extracted-style pass-transistor demultiplexer, device names as Magic gives them
.subckt asdec_demux2_pt A S Y0 Y1 VDD VSS
X0 sn S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 sn S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 A sn Y0 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y0 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 Y1 S A VSS sg13_lv_nmos w=0.74u l=0.13u
X5 Y1 sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 Y0 VSS 1e-16
.ends
