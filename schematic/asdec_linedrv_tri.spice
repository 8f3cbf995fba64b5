* Tri-state line driver: Z follows A while OE is high and floats while it is
* low. A NAND2 of A and OE drives the output pMOS and a NOR2 of A and OE's
* complement drives the output nMOS, so neither output device is stacked.
.subckt asdec_linedrv_tri A OE Z VDD VSS

* INVERTER OF OE
XN0 OEN OE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 OEN OE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* NAND2 OF A AND OE, the output pMOS's gate PG; OE's series device at VSS
XN1 PG A S1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 S1 OE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 PG A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 PG OE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* NOR2 OF A AND OEN, the output nMOS's gate NG; OEN's series device at VDD
XN3 NG A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 NG OEN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 NG A S2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP4 S2 OEN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* OUTPUT STAGE, two fingers each as in sg13g2_ebufn_2
XN5 Z NG VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XP5 Z PG VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ends
