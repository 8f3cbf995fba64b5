* Kit-cell equivalent of asdec_mux2_tg, one sg13g2_mux2_1
.subckt kit_mux2 A0 A1 S Y VDD VSS

* the kit's output X is our Y
XG0 Y A0 A1 S VDD VSS sg13g2_mux2_1
.ends
