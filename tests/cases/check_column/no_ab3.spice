* A column netlist with capacitance on every predecoded line
.subckt asdec_dec4to16_lp A B C D VDD VSS
C0 ab0 VSS 1e-15
C1 ab1 VSS 2e-15
C2 ab2 ab1 3e-15
C4 cd0 VSS 5e-15
C5 cd1 VSS 6e-15
C6 cd2 VSS 7e-15
C7 VSS cd3 8e-15
.ends
