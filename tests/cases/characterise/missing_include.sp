* Includes a netlist that is not there
.include asdec_absent.spice
Vin in 0 1.2
R1 in 0 10k

.control
op
quit
.endc
.end
