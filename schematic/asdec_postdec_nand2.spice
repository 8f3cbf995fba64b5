* NAND postdecoder slice, the final stage of an inverting 4-16 decoder in the
* same paper, Section II.B
.subckt asdec_postdec_nand2 A B Y VDD VSS

* PULL-DOWN, B at VSS
XN0 S B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Y A S VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* PULL-UP, in parallel
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
