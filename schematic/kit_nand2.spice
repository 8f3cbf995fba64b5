* Kit-cell equivalent of asdec_postdec_nand2, one sg13g2_nand2_1
.subckt kit_nand2 A B Y VDD VSS

* A on the gate's B input, whose nMOS is at VSS, because the B pin lies left
XG0 Y B A VDD VSS sg13g2_nand2_1
.ends
