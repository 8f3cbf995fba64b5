* Kit-cell equivalent of asdec_postdec_nor2, one sg13g2_nor2_1
.subckt kit_nor2 A B Y VDD VSS

* A on the gate's A input, whose pMOS is at VDD
XG0 Y A B VDD VSS sg13g2_nor2_1
.ends
