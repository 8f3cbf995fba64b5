* A decoder netlist without its D3 port
.subckt asdec_dec2to4_lp A B D0 D1 D2 VDD VSS
.ends
