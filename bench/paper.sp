* Paper bench on ${cell}, after "Design of Low-Power High-Performance 2-4 and 4-16 Mixed-Logic Line Decoders", Section IV.A
.include ${header}
.include ${netlist}

* SUPPLIES, the slice's and the input buffers'
vslice vdd_slice 0 ${vdd}
vbuffer vdd_buffer 0 ${vdd}
vss vss 0 0

* BENCH INVERTER
.subckt bench_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
xp out in vdd vdd sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
.ends

* INPUTS, each an ideal source through two bench inverters and an ammeter at the pin
${inputs}

* SLICE AND LOADS
${slice}

.control
set numdgt=12
tran ${step} ${stop} 0 ${max_step}
wrdata ${data} ${vectors}
.endc
.end
