* asdec_dec4to16_lp, flat, devices lumped with m

.subckt asdec_dec4to16_lp A B C D D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ VDD VSS
X0 D0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=50
X1 D0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=42
.ends
