* The output nMOS as an RF device
.subckt asdec_linedrv_tri A OE Z VDD VSS
XN0 OEN OE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 OEN OE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 PG A S1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 S1 OE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 PG A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 PG OE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 NG A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 NG OEN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 NG A S2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP4 S2 OEN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN5 Z NG VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p pd=2.24u as=0.5032p ps=4.32u pre_layout=0 rfmode=1
XP5 VDD PG Z VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.7616p pd=5.84u as=0.4256p ps=3u
Cw0 Z VSS 0.2f
Cw1 Z A 0.1f
Cw2 A VSS 0.5f
.ends
