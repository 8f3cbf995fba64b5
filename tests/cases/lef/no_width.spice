* The pull-down gives no w
.subckt tiny A D0 VDD VSS
X0 D0 A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u l=0.13u
X1 D0 A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
.ends tiny
