* Kit-cell equivalent of asdec_demux2_pt and asdec_demux2_cmos, one sg13g2_inv_1
* and two sg13g2_and2_1
.subckt kit_demux2 A S Y0 Y1 VDD VSS

* INVERTER OF S
XI0 SN S VDD VSS sg13g2_inv_1

* Y0 = A SN and Y1 = A S, A on the gates' B input, whose nMOS is at VSS
XG0 Y0 SN A VDD VSS sg13g2_and2_1
XG1 Y1 S A VDD VSS sg13g2_and2_1
.ends
