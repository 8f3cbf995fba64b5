* Conventional 20T 2-4 line decoder, static CMOS NOR2 gates
.subckt asdec_dec2to4_cmos A B D0 D1 D2 D3 VDD VSS

* INVERTERS
XN0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 BN B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 BN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* D0 = NOR(A, B)
XN2 D0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 D0 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 S0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP3 D0 B S0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* D1 = NOR(A, BN)
XN4 D1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 D1 BN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 S1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP5 D1 BN S1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* D2 = NOR(AN, B)
XN6 D2 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN7 D2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP6 S2 AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP7 D2 B S2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* D3 = NOR(AN, BN)
XN8 D3 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN9 D3 BN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP8 S3 AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP9 D3 BN S3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
