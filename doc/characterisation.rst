Characterisation
================

``make lib`` characterises the six central slices at the two CI corners and
writes ``lib/asdec_typ_1p20V_25C.lib`` and ``lib/asdec_slow_1p08V_125C.lib``.
The postdecoders, the multiplexer and the line driver go into
``lib/asdec_periphery_typ_1p20V_25C.lib`` and
``lib/asdec_periphery_slow_1p08V_125C.lib``, because ``signoff`` judges them
in a configuration of their own after the central slices.
``signoff`` judges those files against fresh simulations of its own, and
``make check`` rebuilds them and holds them to the committed ones. The paper
bench and the leakage bench run as spec rows of ``signoff``. The ring benches
that this note also sets rules for are not built yet. The rules come from the
Characterisation section of the
Asdec architecture plan, with the fixes of the design review of the plan and
of the later cases S1, S2, T2 and T3. The Design review note lists all of them.

Runs
----

Every simulation is ngspice 45 with the kit's models, on the netlist that
``signoff extract`` writes for the cell. We give each run its own folder under
``build/char`` and one ngspice process with one thread, limited by the count
of its stored points. A worker pool runs them side by side, so that runs never
share files or threads. The pool is as wide as the cores the process may use,
its CPU affinity, or as ``JOBS=N`` given to ``make``, and never narrower for
the machine's load. A pinned run's own ngspice keeps the load average near
the number of its cores, so a width read from the load would shrink the pool
to one job.

Each run sets ``PDK=ihp-sg13g2`` for the kit's ``.spiceinit``, because the
machine's default for that variable names another kit.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Where
   * - typ_1p20V_25C
     - tt (mos_tt)
     - 1.20 V
     - 25 C
     - CI
   * - slow_1p08V_125C
     - ss (mos_ss)
     - 1.08 V
     - 125 C
     - CI
   * - fast_1p32V_125C
     - ff (mos_ff)
     - 1.32 V
     - 125 C
     - ``make corners``, hot, worst leakage
   * - fast_1p32V_m40C
     - ff (mos_ff)
     - 1.32 V
     - -40 C
     - ``make corners``, cold, the kit's fast library

``make lib`` writes Liberty at the two CI corners, and ``make corners`` at the
two fast ones, whose definitions live in ``signoff/corners.toml``. The cold
one repeats the entry of the locked arrays limits, and a unit test holds the
two equal. The fast files are committed with the header "regenerate it with
make corners". CI does not rebuild them and ``signoff`` does not judge them,
so their tables have been checked by no fresh simulation of ``signoff``'s.
``make corners`` also runs the paper and leakage benches of every slice,
column and kit-cell block at both fast corners, with the 2 ms holds below
0 C, into ``build/corners/figures.csv``.

No corner runs the slow process with the low supply cold, where decoding is
still required. There the pass-transistor demux's high level ends a 2 ns step
at 0.528 VDD at ss, 1.08 V and -40 C (design review of the plan, "Noted,
not a fault of the plan"), under its 0.55 VDD margin and close to VDD/2. It
fails to reach VDD/2 with a heavier load or with device mismatch, so a
restoring gate can read it wrong until the level creeps up. The miss stands in
``signoff/pending``.

Liberty
-------

``asdec.characterise`` runs on the netlist that ``signoff extract`` writes for
each slice. It finds every timing arc from the Liberty function of each output,
listed in ``asdec.cells``: each input and output with the side state in which
the input alone switches the output, which becomes the arc's ``when``. A 2-4
slice has eight arcs, one for each input and output.

- One ngspice run for each arc covers its whole table, 5 input slews by
  5 loads. Each table point is one transient in which the input rises, settles,
  falls and settles, so that one run gives both output edges.
- The input is a straight ramp, and delays and slews use the kit's thresholds,
  50% for delay and 20% to 80% for slew. The input slews run from 0.01 to
  0.6 ns. Static outputs are loaded from 1 to 30 fF and pass outputs from 0.5
  to 5 fF, the largest load being each output's max_capacitance.
- Internal energy is the energy drawn from VDD over the edge, less the leakage
  drawn meanwhile, less the load's C V^2 only where VDD charged the load
  (design review of the plan, finding R2). VDD charged the load unless the
  inputs delivered at least half of the load's charge beyond the switching
  pin's own, which we read at the table's largest load.
- Pin capacitance is the charge over swing of a pin ramped in 0.04 ns with
  every output unloaded, at each side state, the larger kept.
- Leakage is a DC operating point of every input state, with the definition
  below, and the cell's leakage is their mean.
- Where several side states let one pin switch one output in one sense, the
  arc keeps the slower table at every point and no ``when``. No 2-4 slice has
  such an arc. The multiplexer's A0 and A1 do, the other data input being
  free.
- Where a pin switches an output in both senses, each side state keeps a
  timing group of its own with its ``when`` and sense, as the kit's
  sg13g2_mux2_1 does. The multiplexer's S is positive_unate with A0 low and A1
  high and negative_unate with A0 high and A1 low.

The line driver's Z is three-state with ``three_state : "!OE"``.

- A to Z is a combinational group with OE high. OE's groups are
  three_state_enable, with A low and A high, and three_state_disable.
- Z is loaded from 1 to 300 fF (1, 8, 30, 100 and 300 fF), and its runs settle
  for 20 ns per pF of load, which moved timing by under 0.05% and energy by
  under 0.4% against 70 ns per pF.
- An enable edge starts with Z held at the other rail until 10 ps before OE's
  ramp, as ``signoff`` simulates it.
- ``signoff`` does not simulate the disable, so its definition is ours. Z is
  held at mid-rail through 100 Ohm, the delay runs to the last moment the
  driver's current there is above 10% of its held value, and the transition is
  the time the current takes to fall from 80% to 20%. OpenSTA warns on a
  disable group with no transition table.
- OE's energy on Z is that of the enabling edge alone.
- Z's capacitance is the charge over swing with OE low at both levels of A,
  the larger kept (design review of the plan, finding R9). The writer refuses
  a three-state output without one.

asdec_demux2_pt's outputs are held to a reduced swing, given in
``asdec.cells`` as the highest low and the lowest high level, 0.1 and
0.55 VDD. An output held so has no arcs, power or max_capacitance, only a
direction and a function, and its Verilog model has no specify block (design
review R10). Its inputs still get a capacitance, and every input state a
leakage. ``signoff/periphery.toml`` gives the cell ``levels`` at the same
swing, written with ``vdd`` because a plain number there is read as volts,
so that the logic check judges Y0 and Y1 at that swing.

- ``signoff`` measures an input's capacitance with each output at the smallest
  load of its tables, or 2 fF where an output has no table, while we measure
  with the outputs unloaded. A drives Y0 and Y1 through the pass devices, so
  for A the two differ most. In a run of ``signoff``'s liberty, logic and
  arcs checks on the extracted slice with our Liberty, its figures for A were
  1.32 times ours at typ and 1.30 times at slow, inside the factor of 1.35 it
  allows. On the schematic alone they were further apart than that.
- With no max_capacitance on Y0 and Y1, nothing in Liberty bounds the load
  that A's driver cannot see (design review S2).

Each library holds only the table templates its cells use.

``asdec.verilog`` writes each Verilog model's specify block from the typical
Liberty, at the second slew and the middle load of each table. The
multiplexer's S has one conditional path for each ``when``, and OE to Z is one
path with the six delays 01, 10, 0z, z1, 1z and z0. Icarus reads it, and Yosys
keeps only the first two.

Against the kit's own tables
----------------------------

``make reference`` runs the same arc runs on the extracted sg13g2_inv_1,
sg13g2_nor2_1, sg13g2_mux2_1 and sg13g2_ebufn_2 at typ and compares each of
our table points with the kit's typical Liberty, read off its tables by
bilinear interpolation. Our 0.01 ns slew row lies below the kit's lowest slew
and is left out, so each table compares 20 points. It gates nothing. An error
is ours less the kit's, over the kit's.

- Each of our arcs takes the kit's timing group whose ``when`` is exactly our
  side state. Where the kit gives the pin one group with no ``when``, that
  group serves, and where it gives several and none matches, the comparison
  fails. The kit gives the mux's S two groups with a ``when`` and one
  without, so our two S arcs take the two with a ``when``.
- The three-state arcs are compared with the kit's enable groups. The kit's
  disable tables are flat along the load, with the transition equal to the
  delay, so we leave them out.
- The kit's load index for Z holds Z's own capacitance, so our loads are
  shifted by it before the kit's tables are read. The shift is checked
  against the kit's min_capacitance plus the pin's capacitance.

The figures below come from one run of ``make reference`` on commit 1a39190.

.. list-table::
   :header-rows: 1

   * - Cell
     - Delays, median of the absolute error
     - Delays, median error
     - Slews, median of the absolute error
     - Slews, median error
   * - sg13g2_inv_1
     - 6.0% of 40 points
     - +4.5%
     - 7.7% of 40 points
     - -1.3%
   * - sg13g2_nor2_1
     - 5.0% of 80 points
     - -1.0%
     - 5.9% of 80 points
     - -2.1%
   * - sg13g2_mux2_1
     - 3.3% of 240 points
     - +0.2%
     - 3.5% of 240 points
     - -1.8%
   * - sg13g2_ebufn_2
     - 5.5% of 80 points
     - -5.4%
     - 3.2% of 80 points
     - -2.5%

The medians sit within a few percent of the kit's, with no bias in slews.
Single delays of the inverter and the NOR2 lie from -12.6% to +19.7% of the
kit's and single slews from -18.2% to +15.3%. The largest errors above the
kit's fall at 3 and 8 fF with the 0.6 ns input slew, where the kit's load
index jumps from 1 to 23.4 fF and its values between are a straight line. The
largest below fall at 30 fF. We did not test how much of the spread that
interpolation and the kit's input waveform cause, against the simulation
itself.

sg13g2_ebufn_2's enabling delay to 0 lies 25.2% below the kit's at the median
and its enabling delay to 1 down to 38.4% below at single points, while
``signoff``'s arcs check agrees with our figures for our own driver. We did not
find what the kit's characteriser does differently for an enable.

Leakage
-------

Standby leakage of an input state is the current drawn from VDD plus the
current drawn from each input that is held high. We never take the net input
current. Current that flows into an input held low was drawn from VDD or from a
high input first, so subtracting it would cancel real leakage (Design review
note, case S1). The leakage bench and the Liberty leakage values use this one
definition.

We measure each state two ways.

- A DC operating point of the state.
- A transient that enters the state from the previous state of the sequence
  and holds it 200 us at typ and slow and 2 ms at the cold corner. The result
  is the average over the last half of the hold. The transient never starts
  from the operating point, which would make the two results agree by
  construction.

Both use abstol = 1e-15 A. A run fails when the last-half and last-quarter
averages of a hold differ by more than 1%, because the state has then not
settled. It also fails when the DC and transient results of any state differ by
more than 5% at a CI corner (design review of the plan, finding R3).

Paper bench
-----------

The paper bench repeats the setup of "Design of Low-Power High-Performance 2-4
and 4-16 Mixed-Logic Line Decoders", Section IV.A, on the extracted slice.
``bench/run paper CELL`` fills in ``bench/paper.sp`` and runs it, and
``signoff`` starts it once for each corner of the cell's configuration.

- Each input comes from an ideal source through two bench inverters of
  Wn = 0.74 um and Wp = 0.89 um. ``make inverter`` searches that width at typ
  as the one at which an inverter that drives its twin has equal rise and fall
  delay, and a unit test runs the search again.
- Each output carries 3 fF.
- The inputs walk a de Bruijn sequence of the four states, which holds each of
  the 16 ordered pairs of states once. A settling step comes first, and the
  inputs change every 2 ns.

The bench prints these figures.

- Worst delay, from an input's 50% crossing at the slice's pin to the output's
  last 50% crossing in that step. Where both inputs change together, we count
  from the later of the two that crossed before the output. The bench
  inverters are balanced, so the two crossings lie close.
- Average power, described in the next section, and the power-delay product
  as average power times worst delay.
- Decode errors, the outputs that lie on the wrong side of VDD/2 at the end of
  a step. Every step is sampled, the settling step too.
- Swing, the highest low level and the lowest high level of any output at the
  end of a step, as fractions of VDD.

Spec rows hold decode errors at 0 and both levels within 10% of their rail. A
swing row bounds its level on both sides of the rail, so that a level just
beyond the rail is judged as on it. Delay, power and PDP are stretch rows,
which record the figures for the comparison table and gate nothing. A
transition whose output does not cross in its step has no delay, and its
end-of-step sample counts as a decode error, so the errors row fails.

Multiplexer and line driver
---------------------------

The same bench walks every pin that the cell's output function or three-state
condition reads.

- asdec_mux2_tg and kit_mux2 walk the 64 transitions of A0, A1 and S with
  3 fF on Y. ngspice may take steps of up to 10 ps there. Against steps of
  2 ps on both cells at both corners, that moved delay and power by 0.2% at
  most, while 20 ps moved the slice's delay by 1.4%.
- asdec_linedrv_tri and kit_ebufn2 walk the 16 transitions of A and OE with
  100 fF on Z, a shared line of about 250 um of Metal2 with the inputs and
  the other drivers' outputs on it, which a two-finger output stage is meant
  for. At 300 fF, the top of the Liberty's load index, sg13g2_ebufn_2 leaves
  Z at 0.65 VDD at the end of a 2 ns step at the slow corner, so the bench
  could not judge its swing there.
- kit_ebufn2 is enabled by TE_B low. An ideal source gives TE_B the complement
  of OE, through the same two bench inverters as every other pin, and the
  bench prints so.

Z floats while OE is low, so errors and swing judge Z only at the end of the
steps in which it is driven, 8 of the 17, and the bench prints that count. A
driven step whose expected level is neither 0 nor 1 fails the bench. The worst
delay covers A to Z while OE is high and OE's enabling edges, and an enabling
edge counts only where Z had floated on the other side of VDD/2. OE's falling
edge releases Z and gives no delay.

In the leakage bench the states with OE low leave Z floating, and Z settles on
leakage alone. For each such state the bench also prints Z's distance from its
operating-point level at the end of the hold and its change over the hold's
last quarter, as stretch rows. The current settles within the 1% rule in every
state even where Z is still moving. In the runs of the benches on the
extracted netlists at typ, the driver's Z in state 10 (entered with Z low)
ended 13 mV from its operating point and still moved 34 mV over the last
quarter, and kit_ebufn2's Z with TE_B low and A high ended 159 mV short and
moved 52 mV. The plan's current-based rule does not see those voltages.

Z's capacitance
~~~~~~~~~~~~~~~

``make handcheck`` runs ``asdec.bench.check_capacitance``. It measures Z's
capacitance on the extracted driver at typ with OE low, as charge over swing
at both levels of A with the larger kept, the definition that the Liberty
uses. It compares that with a sum from the kit's PSP parameters at 0 V and
the extracted netlist.

- The output devices' drain junctions, bottom, sidewall and gate edge, from
  their ad, as, pd and ps.
- The gate-drain overlap and the outer fringe of both output devices at the
  tt factors.
- The extracted wiring capacitance on Z.

The two must agree within 40%, so that a factor of 2 either way fails, and a
unit test plants both. We leave out the junctions' fall with reverse bias
over the swing, about 16% of the junction terms, and the overlap's own bias
dependence.

Reduced swing
~~~~~~~~~~~~~

asdec_demux2_pt is judged at its reduced swing. Its errors are the samples at
the end of a step that lie outside it, a low more than 0.1 VDD from VSS or a
high below 0.55 VDD, and the bench prints each output's highest low and
lowest high level, Y0 and Y1 apart, which spec rows bound on both sides, the
low within -0.1 and 0.1 VDD and the high within 0.55 and 1.1 VDD. Its delay
runs from 50% of the input's swing to half way between the output's level at
the end of the step before and at the end of its own step. For a rise from VSS
that is half the level the output reaches, not VDD/2. A falling output ends
near 0 V, so half its end level would give no crossing. asdec_demux2_cmos and
kit_demux2 keep the full-swing rules.

``make handcheck`` runs ``asdec.bench.check_swing``. It takes each output's
lowest high level at the end of a step of the paper bench at typ and holds it
against VDD less the threshold of that output's pass device. ngspice's
operating point gives the threshold as the PSP instance's vth, with A and the
device's gate at VDD and the output, its source, forced to the measured level,
so that the threshold holds the body effect of that level. The two must agree
within 10%. On the extracted slice the level lies 16.7% above VDD less the
threshold, because at the end of a 2 ns step the pass device still conducts
in subthreshold. The check lists that miss in ``signoff/pending`` with its
figure and reads it there, so that it prints OPEN and fails again on any other
figure.

Average power
-------------

Average power is the energy drawn from every supply of the bench, the slice's
VDD and the input buffers' VDD, less the energy of the same bench with the
slice removed, over the sequence's duration. Pass-transistor slices charge
their outputs through their inputs, and the slice's VDD alone shows only about
half of their energy (design review of the plan, finding R2).

Pass paths
----------

NLDM gives each pin one capacitance, so the cell that drives the propagate
input of a DVL or TGL gate, or a data input of asdec_mux2_tg, never sees the
load that hangs behind the conducting pass device. That is a limit of these
views, and we bound it rather than fold it into the pin (Design review note,
cases S2 and T3).

- Every output reached through a pass path and timed in Liberty has
  max_capacitance = 5 fF. That covers the DVL and TGL outputs and
  asdec_mux2_tg. Timing analysis then refuses any larger load.
  asdec_demux2_pt's outputs carry no timing, and so no such bound. Its levels
  are claimed with 3 fF on each output at the end of a 2 ns step, the paper
  bench's conditions. A heavier load leaves the high level lower there, and at
  the slow corner a heavy load fails the margin.
- Pin capacitance stays charge over swing with the output unloaded. We do not
  raise a propagate pin's capacitance by the load behind it, because
  ``signoff`` compares pin capacitance with its own figure within a factor of
  1.35.

A kit sg13g2_inv_1 that drives a propagate input can then carry up to the
limit's load more than its tables show. That slows the inverter and the slew
that the pass gate receives, so a stage of inverter and pass gate at the limit
is about 20 ps slower than the two tables say at typ_1p20V_25C (design review
T2), most of it in the next cell, which receives a slower edge than the
table's transition. This is the bound we state for users of the Liberty views.
At slow_1p08V_125C this bound fails for a stage through the DVL gate of 2-4HP
or 2-4LP, and no bound is stated there. No bench of ours times such a path
against the Liberty tables.

Ring prediction
---------------

Each ring's period is predicted from its stage delays and compared with a
transient of the whole extracted ring. The two must agree within 10% at typ
and slow, the corners where Liberty exists.

- A stage entered at a control input or through a static gate is walked with
  the Liberty tables of the slice and the stage inverter. Each stage's slew
  feeds the next, and its load is the next stage's pin capacitance plus the
  extracted wire, until the slews repeat.
- A stage entered at a propagate input is predicted from a two-stage bench of
  the extracted inverter driving the extracted slice at the ring's load. The
  inverter there carries the next stage's gate through the pass device, which
  the tables cannot show, and the walk comes out too fast (Design review note,
  case T2). asdec_demux2_pt has no Y arcs and is predicted the same way.

Columns
-------

The 4-16 columns carry no Liberty. In asdec_dec4to16_lp and asdec_dec4to16_hp
the predecoders' pass outputs each drive four postdecoder inputs and a Metal2
line the column's full height, far beyond the pass-path limit. Each column is
judged instead by its own 256-transition paper bench at typ and slow, with its
inputs driven through real inverters (Design review note, case T3).

The 256 transitions take 514 ns of simulation, so the bench lets ngspice take
steps of up to 20 ps there, against 5 ps for a 2-4 slice. We ran the three
columns at typ and asdec_dec4to16_lp at slow both ways. The longer step moved
the worst delay by 0.04% and the power by 0.14% at most, and took a quarter of
the time.

``make check`` then holds each column's worst delay at typ to the sum of its
predecoder's and its postdecoder's worst delays, each from its own paper
bench. The predecoder's outputs carry the load of the column's heaviest line,
its extracted wiring and four postdecoder pins from the Liberty, and the
postdecoder's the bench's 3 fF. The two must agree within 15%.
