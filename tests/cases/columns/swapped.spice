* The 4-16LP column with rows 5 and 6 on each other's line of the second
* predecoder, for the test of the schematic check
.include asdec_dec2to4_lpi.spice
.include asdec_postdec_nor2.spice
.subckt asdec_dec4to16_lp A B C D D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 VDD VSS

* PREDECODERS, ABi and CDj low for i = 2A + B and j = 2C + D
XAB A B AB0 AB1 AB2 AB3 VDD VSS asdec_dec2to4_lpi
XCD C D CD0 CD1 CD2 CD3 VDD VSS asdec_dec2to4_lpi

* POSTDECODERS, output 4i + j from ABi on A and CDj on B
X0 AB0 CD0 D0 VDD VSS asdec_postdec_nor2
X1 AB0 CD1 D1 VDD VSS asdec_postdec_nor2
X2 AB0 CD2 D2 VDD VSS asdec_postdec_nor2
X3 AB0 CD3 D3 VDD VSS asdec_postdec_nor2
X4 AB1 CD0 D4 VDD VSS asdec_postdec_nor2
X5 AB1 CD2 D5 VDD VSS asdec_postdec_nor2
X6 AB1 CD1 D6 VDD VSS asdec_postdec_nor2
X7 AB1 CD3 D7 VDD VSS asdec_postdec_nor2
X8 AB2 CD0 D8 VDD VSS asdec_postdec_nor2
X9 AB2 CD1 D9 VDD VSS asdec_postdec_nor2
X10 AB2 CD2 D10 VDD VSS asdec_postdec_nor2
X11 AB2 CD3 D11 VDD VSS asdec_postdec_nor2
X12 AB3 CD0 D12 VDD VSS asdec_postdec_nor2
X13 AB3 CD1 D13 VDD VSS asdec_postdec_nor2
X14 AB3 CD2 D14 VDD VSS asdec_postdec_nor2
X15 AB3 CD3 D15 VDD VSS asdec_postdec_nor2
.ends
