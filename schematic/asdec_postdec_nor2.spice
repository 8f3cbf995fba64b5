* NOR postdecoder slice, a 2-input NOR of the final stage of a 4-16 decoder
* in "Design of Low-Power High-Performance 2-4 and 4-16 Mixed-Logic Line
* Decoders" (Balobas and Konofaos), Section II.B
.subckt asdec_postdec_nor2 A B Y VDD VSS

* PULL-DOWN, in parallel
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* PULL-UP, B at VDD
XP0 S B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 Y A S VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
