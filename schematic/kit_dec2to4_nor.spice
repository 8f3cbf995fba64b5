* Kit-cell equivalent of asdec_dec2to4_cmos, two sg13g2_inv_1 and four sg13g2_nor2_1
.subckt kit_dec2to4_nor A B D0 D1 D2 D3 VDD VSS

* INVERTERS, row 1 for A and row 2 for B
XI1 AN A VDD VSS sg13g2_inv_1
XI2 BN B VDD VSS sg13g2_inv_1

* NOR2 GATES, one a row
XG0 D0 A B VDD VSS sg13g2_nor2_1
XG1 D1 A BN VDD VSS sg13g2_nor2_1
XG2 D2 AN B VDD VSS sg13g2_nor2_1
XG3 D3 AN BN VDD VSS sg13g2_nor2_1
.ends
