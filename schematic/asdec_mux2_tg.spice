* Transmission-gate 2:1 multiplexer, Y = S ? A1 : A0: an inverter of S and one
* transmission gate from each data input to Y, at the kit's X1 widths
.subckt asdec_mux2_tg A0 A1 S Y VDD VSS

* INVERTER OF S
XN0 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* A0 TO Y WHILE S IS LOW
XN1 Y SN A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 Y S A0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* A1 TO Y WHILE S IS HIGH
XN2 Y S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 Y SN A1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
