Design review
=============

The Asdec architecture plan was reviewed before any design work by three
reviewers who had only the requirements and the plan. Each one hunted a single
kind of failure across the whole design, namely ordinary operation, limits and
mode changes, and budgets. Their ten findings, R1 to R10, each came with a
failing case that was measured or computed, and the plan now carries the
fixes. A second review added two cases, S1 and S2, that hold for the plan as it
stands. They were found by reading the plan, and nothing was simulated for
them.

The table gives each finding with the test or run that covers it and what the
current build has of it. "Built" means that the covering check runs in
``make check`` or CI now.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 27 25 15

   * - Id
     - Finding
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Liberty for the 4-16 columns overruns CI
     - high
     - The columns carry no Liberty and are judged by the 256-transition
       paper bench, and every CI stage has a time budget.
     - A timed ``.ci/run`` on 2 cores under 60 minutes, with the stage table
       in the results note.
     - Built for the stages that exist. A run pinned to two cores is in the
       results note.
   * - R2
     - Power from the slice's VDD alone misses the energy that enters through
       pass inputs
     - high
     - Average power counts every bench supply less the bench without the
       slice, and Liberty subtracts the load's CV² only where the cell's own
       supply charges the load.
     - A check of the load's CV² of 4.32 fJ (3 fF at 1.2 V) on the 00 to 01
       step of 2-4LP, and the paper bench's power against the summed supply
       and pin energies at one point.
     - Not built. Waits for the paper bench and Liberty.
   * - R3
     - A 5 us leakage hold leaves stacked and floating nodes unsettled
     - high
     - Long holds with a settling check on the averages, and no transient
       started from the operating point.
     - Leakage cases for a NOR2 in state 11 entered from 10, the line driver
       with OE low and the demux at A = S = 1, at typ, slow and the cold
       corner.
     - Not built. Waits for the leakage bench.
   * - R4
     - An analog configuration with two corners does not run
     - high
     - A locked arrays limits file with typ, slow and fast_1p32V_m40C, and
       rows that rest on Liberty name the two CI corners.
     - ``signoff validate`` on every configuration and limits file in
       ``make check``.
     - Built.
   * - R5
     - Rings through pass paths do not oscillate
     - high
     - Each stage is the slice and a kit sg13g2_inv_1, each ring passes a DVL
       or TGL gate where the slice has one, and the line driver's Z is shared
       with a complementary driver.
     - Per ring, a swing row of at least 90% of VDD at the divider input and
       the prediction row, at typ and slow.
     - Not built. Waits for the ring benches and Liberty.
   * - R6
     - The die lacks kit-cell leakage arrays and pad places
     - high
     - Seven kit-cell arrays, ten pad places a side and a die of about
       1.2 mm.
     - The die's LVS, with every array on its own analog pad.
     - Not built. Waits for the die.
   * - R7
     - A plain scan chain cannot apply one chosen transition
     - medium
     - A shadow register loaded by an update pulse drives the slice inputs.
     - A logic simulation of the die's digital part that walks all 16
       transitions of 2-4LP through scan and checks each captured output.
     - Not built. Waits for the die's digital part.
   * - R8
     - Abutment in every flip breaks spacing or shorts
     - medium
     - No Metal2 in a slice's leftmost 0.48 um, inputs on tracks 1 and up,
       and only the legal placements.
     - DRC and LVS of the abutment tiles in ``signoff/arrays.toml``, named
       for asdec_postdec_nor2 in the review.
     - Built in part. Tiles of asdec_dec2to4_cmos and asdec_dec2to4_lp, also
       between kit cells, and no asdec_postdec_nor2 tiles.
   * - R9
     - The three-state Z pin has no capacitance
     - medium
     - Z's capacitance is measured with OE low at both levels of A, the larger
       kept, and the writer refuses a three-state pin without one.
     - The liberty and arcs checks on asdec_linedrv_tri, and a unit test of
       the writer's refusal.
     - Not built. Waits for the line driver and Liberty.
   * - R10
     - The pass-transistor demux output never reaches 80% of VDD
     - medium
     - The demux's Y pins are held with ``levels`` and carry only a
       direction, and its ring stage delay comes from a two-stage bench.
     - ``signoff run`` with no Y arcs on asdec_demux2_pt, and its rings
       against prediction at typ and slow.
     - Not built. Waits for the demux, Liberty and the rings.
   * - S1
     - The leakage formula cancels leakage that leaves through a low input
     - high
     - Leakage is the current from VDD plus the current from inputs held
       high only, in the bench and in Liberty.
     - Leakage cases for asdec_mux2_tg at S = 0, A0 = 0, A1 = 1 and for
       2-4LPI at A = B = 0.
     - Not built. Waits for the leakage bench and Liberty.
   * - S2
     - Liberty hides the output load from the cell that drives a pass input
     - high
     - A small max_capacitance on pass-path outputs, and the propagate pins'
       capacitance measured with that load attached and the path on.
     - The liberty check on every cell with a pass path, and a unit test that
       the writer refuses a pass-path output without a max_capacitance.
     - Not built. Waits for Liberty.

Notes on the findings
---------------------

**R1.** A 104-transistor column has 64 arcs. Looped in one ngspice process, a
25-point table took 65 s per arc on a schematic stand-in, and three columns at
two corners would take between 64 minutes and 3.6 hours on 2 cores before
anything else ran. ``.ci/run`` prints each stage's wall time now, and the
results note compares a run pinned to two cores with the plan's budgets. The
Liberty, simulation and die stages are not built, so their budgets stay
estimates until they land.

**R2.** Over the 15-step sequence at typ, 2-4LP drew 75.5 fJ from its VDD and
73.8 fJ through A and B. Counting VDD alone put it at a third of the 20T
decoder's power, and counting the inputs too gave 0.60, so the error is a
factor of two in power and in power-delay product.

**R3.** A NOR2 held at A = B = 1 after state 10 read 24% above its operating
point after a 5 us hold, because its stack node had not settled. That node
takes about 100 us at typ. The line driver with OE low was 31% off in the same
way, and the demux 15%.

**R4.** ``signoff validate`` refuses an analog configuration that has only the
typical and slow corners and exits 2, so ``signoff/arrays.toml`` would have
failed on every landing. That is why the check runs in ``make check``, ahead
of every ``signoff run``.

**R5.** A kit NAND2 enable stage with two to six transmission-gate stages
settled at the NAND's trip point, and ten stages swung less than a tenth of
VDD. The first plan also sent both rings of 2-4HP through its static NOR, so
neither would have measured a mixed-logic gate.

**R8.** The tiles built now are of four-row slices, whose top and bottom edges
both carry VSS. They check the Metal2 margin beside an unflipped neighbour and
the mirrored stack, but not a one-row slice, where stacking without the mirror
puts a VDD rail on a VSS rail. That case needs the asdec_postdec_nor2 tiles.

**R10.** With a 20 ps input ramp into 3 fF at typ, the demux's Y1 reached 80%
of VDD only after 775 ns, so its rise transition lies far past any slew index
and a ring walk on it cannot converge.

**S1.** In the plan's formula the input current is a net sum. In
asdec_mux2_tg with S = 0, A0 = 0 and A1 = 1, the off transmission gate leaks
from A1 into A0, the two input currents cancel, and that leakage vanishes from
the result. In 2-4LPI with A = B = 0, leakage from VDD into the low inputs
is subtracted from the very VDD current that carried it. Current that flows
into a low input is therefore never subtracted.

**S2.** An sg13g2_inv_1 that drives A0 of asdec_mux2_tg with 100 fF on Y sees
only the unloaded capacitance of A0 in Liberty. About 0.7 x 3 kOhm x 100 fF
= 210 ps is missing from the path, and the DVL and TGL propagate inputs have
the same gap. ``signoff``'s re-simulation drives ideal ramps and cannot see
it. The rings load each output with one inverter only, so they do not measure
it either, although the plan counts on them for it.

After this round the plan gained its open risks and the die's digital part
placed and routed by OpenROAD. Both belong to the die, and the design review of
the plan leaves them to the review of the die's own plan before it is drawn.
