* asdec_dec2to4_lp, flat

.subckt asdec_dec2to4_lp A B D0 D1 D2 D3
+ VDD VSS
C0 AN VSS 0.84f
C1 D0 VSS 0.41f
C2 B VDD 0.37f
.ends
