* 15T 2-4HPI of "Design of Low-Power High-Performance 2-4 and 4-16
* Mixed-Logic Line Decoders" (Balobas and Konofaos), Section III.B
.subckt asdec_dec2to4_hpi A B I0 I1 I2 I3 VDD VSS

* INVERTER
XN0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I0 = A + B, transmission gate passes B, pull-up gated by AN
XN1 I0 AN B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 I0 A B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 I0 AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I1 = A + B', nMOS passes A, pull-ups gated by B and AN
XN2 I1 B A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 I1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP4 I1 AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I2 = A' + B, transmission gate passes B, pull-up gated by A
XN3 I2 A B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP5 I2 AN B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP6 I2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I3 = NAND(A, B), B's nMOS at VSS
XN4 S3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 I3 A S3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP7 I3 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP8 I3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
