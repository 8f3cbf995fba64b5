* Two-input NOR in the kit's low-voltage devices, for the leakage bench's
* tests. It carries the kit cell's name because asdec.cells gives that cell's function.
.subckt sg13g2_nor2_1 A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 stack B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 Y A stack VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
CY Y VSS 2f
CS stack VSS 0.5f
.ends sg13g2_nor2_1
