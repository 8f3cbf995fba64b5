* Pass-transistor 1:2 demultiplexer, Y0 = A S' and Y1 = A S: an inverter of S,
* an nMOS pass device from A to each output and an nMOS pull-down on each, so
* that the deselected output is driven low
.subckt asdec_demux2_pt A S Y0 Y1 VDD VSS

* INVERTER OF S
XN0 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* Y0, SELECTED WHILE S IS LOW
XN1 Y0 SN A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 Y0 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* Y1, SELECTED WHILE S IS HIGH
XN3 Y1 S A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 Y1 SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
