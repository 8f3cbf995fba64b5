* 14T 2-4LP of "Design of Low-Power High-Performance 2-4 and 4-16
* Mixed-Logic Line Decoders" (Balobas and Konofaos), Section III.A
.subckt asdec_dec2to4_lp A B D0 D1 D2 D3 VDD VSS

* INVERTER
XN0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* D0 = A'B', pMOS passes AN
XP1 D0 B AN VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 D0 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 D0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* D1 = A'B, transmission gate passes B
XN3 D1 AN B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 D1 A B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN4 D1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* D2 = AB', pMOS passes A
XP3 D2 B A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN5 D2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN6 D2 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* D3 = AB, transmission gate passes B
XN7 D3 A B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 D3 AN B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN8 D3 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
