* asdec_postdec_nor2, flat, both nMOS on one line with m=2

.subckt asdec_postdec_nor2 Y A B VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u
+ w=0.74u l=0.13u m=2
X1 net1 A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u m=1.0
X2 Y B net1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u M=1e0
C0 Y VSS 0.33f
.ends
