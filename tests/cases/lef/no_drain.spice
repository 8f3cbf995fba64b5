* D0 reaches only gates, so an output with no diffusion
.subckt tiny A D0 VDD VSS
X0 n A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 VSS D0 n VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
.ends tiny
