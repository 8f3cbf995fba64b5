* Conventional inverting 20T 2-4 line decoder, static CMOS NAND2 gates
.subckt asdec_dec2to4_cmos_inv A B I0 I1 I2 I3 VDD VSS

* INVERTERS
XN0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 BN B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 BN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I0 = NAND(AN, BN)
XN2 S0 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 I0 BN S0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 I0 AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP3 I0 BN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I1 = NAND(AN, B)
XN4 S1 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 I1 B S1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 I1 AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP5 I1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I2 = NAND(A, BN)
XN6 S2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN7 I2 BN S2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP6 I2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP7 I2 BN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I3 = NAND(A, B)
XN8 S3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN9 I3 B S3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP8 I3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP9 I3 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
