* Kit-cell equivalent of asdec_dec2to4_cmos_inv, two sg13g2_inv_1 and four sg13g2_nand2_1
.subckt kit_dec2to4_nand A B I0 I1 I2 I3 VDD VSS

* INVERTERS, row 1 for B and row 2 for A
XI1 BN B VDD VSS sg13g2_inv_1
XI2 AN A VDD VSS sg13g2_inv_1

* NAND2 GATES, one a row. The gate's B pin sits on the left, so the left track feeds it.
XG0 I0 BN AN VDD VSS sg13g2_nand2_1
XG1 I1 B AN VDD VSS sg13g2_nand2_1
XG2 I2 BN A VDD VSS sg13g2_nand2_1
XG3 I3 B A VDD VSS sg13g2_nand2_1
.ends
