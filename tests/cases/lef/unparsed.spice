* A voltage source inside the cell
.subckt tiny A D0 VDD VSS
X0 D0 A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
V1 D0 VSS 1.2
.ends tiny
