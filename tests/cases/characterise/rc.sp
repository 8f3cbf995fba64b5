* Step of 1.2 V in 1 ps into R = 10 kOhm and C = 10 fF, RC = 100 ps
Vin in 0 pwl(0 0 1p 1.2)
R1 in out 10k
C1 out 0 10f

.control
set numdgt=12
tran 0.05p 1n 0 0.05p
wrdata rc.txt v(in) v(out) i(vin)
quit
.endc
.end
