* Kit-cell equivalent of asdec_linedrv_tri, one sg13g2_ebufn_2
.subckt kit_ebufn2 A TE_B Z VDD VSS

* Z follows A while TE_B is low, so the bench drives TE_B with the complement of OE
XG0 Z A TE_B VDD VSS sg13g2_ebufn_2
.ends
