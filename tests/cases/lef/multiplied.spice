* Two-finger pull-down given once with m=2, a pass device from A to D0, and a device of
* another cell on the same net names
.subckt other A D0 VDD VSS
X9 D0 A VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
.ends other
.subckt tiny A D0 VDD VSS
X0 D0 A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u m=2
X1 D0 A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X2 D0 VDD A VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2220p ps=1.34u w=0.74u l=0.13u
.ends tiny
