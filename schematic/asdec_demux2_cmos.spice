* CMOS 1:2 demultiplexer, Y0 = A S' and Y1 = A S: an inverter of S and two
* AND2 gates, each a NAND2 and an inverter
.subckt asdec_demux2_cmos A S Y0 Y1 VDD VSS

* INVERTER OF S
XN0 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* Y0 = A SN, A's series device at VSS and SN's at the output node N0
XN1 S0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 N0 SN S0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 N0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 N0 SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 Y0 N0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 Y0 N0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* Y1 = A S, the same order
XN4 S1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 N1 S S1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP5 N1 S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN6 Y1 N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP6 Y1 N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
