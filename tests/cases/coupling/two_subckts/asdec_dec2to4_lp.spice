* asdec_dec2to4_lp, A to B at 0.999 fF after a .subckt whose tracks couple by 2.5 fF
.subckt asdec_dec2to4_hp A B D0 D1 D2 D3 VDD VSS
X0 D2 an VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 VSS A an VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 VSS B D2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 D3 an B VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X4 D3 A B VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X5 D0 A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 VSS B D0 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X7 D1 A B VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X8 VDD A an VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X9 D1 an B VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X10 VSS an D3 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X11 D2 B A VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X12 VSS A D1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X13 D0 B an VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A B 2.5e-15
Cw1 A an 2e-15
Cw2 A VSS 1.27197e-15
Cw3 B VDD 4.5199e-16
Cw4 D0 an 2.5828e-16
Cw5 VSS an 1.01856e-15
.ends asdec_dec2to4_hp
.subckt asdec_dec2to4_lp A B D0 D1 D2 D3 VDD VSS
X0 D2 an VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 VSS A an VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 VSS B D2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 D3 an B VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X4 D3 A B VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X5 D0 A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 VSS B D0 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X7 D1 A B VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X8 VDD A an VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X9 D1 an B VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X10 VSS an D3 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X11 D2 B A VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X12 VSS A D1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X13 D0 B an VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A B 0.999e-15
Cw1 A an 3.1e-16
Cw2 B an 4.2e-16
Cw3 A VSS 1.27197e-15
Cw4 B VDD 4.5199e-16
Cw5 D0 an 2.5828e-16
Cw6 VSS an 1.01856e-15
.ends asdec_dec2to4_lp
