Design review
=============

The Asdec architecture plan was reviewed before any design work by three
reviewers who had only the requirements and the plan. Each one hunted a single
kind of failure across the whole design, namely ordinary operation, limits and
mode changes, and budgets. Their ten findings, R1 to R10, each came with a
failing case that was measured or computed, and the plan now carries the
fixes.

Five later rounds added thirty-four findings, and the plan carries their
fixes too.

- S1 to S5 came from the second round. S1 to S4 were found by reading the plan
  and the specification, and nothing was simulated for them. S5 came from the
  first layouts, which also showed that the review's own figures for R1 and R6
  did not add up.
- T1 to T5 came from the third round. One reviewer read the second round's
  changes, the whole test die with its digital part and the open risks, and
  ran small ngspice cases with the kit's models and one throwaway
  ``signoff run``.
- U1 to U5 came from the fourth round. One reviewer read the changes made
  after the third round and ran ``signoff validate`` on throwaway
  configurations.
- W1 to W4 and V1 to V3 came from the fifth round. Two probes outside the
  project built the planned pad ring and placed and routed slices as macros
  in the flow's ihp-sg13g2 platform (W1 to W4). One reviewer then read the
  revised die, budget and characterisation sections with ``signoff``'s help
  and showed V1 to V3.
- X1 to X7 and Y1 to Y5 came from the sixth round, two probes that placed
  the twelve slices in one routed block and timed the whole die, and one
  reviewer who read the die sections. The table below does not hold them
  yet. The die work that builds their fixes adds their rows.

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
     - Built. The paper bench counts both supplies less the bench without
       the slice, and ``make handcheck`` holds the 00 to 01 step's load
       energy to C V^2 and the bench's energy to the summed supply and pin
       energies. The Liberty internal energy follows the rule, and the arcs
       check of ``signoff/asdec.toml`` compares it with fresh runs.
   * - R3
     - A 5 us leakage hold leaves stacked and floating nodes unsettled
     - high
     - Long holds with a settling check on the averages, and no transient
       started from the operating point.
     - Leakage cases for a NOR2 in state 11 entered from 10, the line driver
       with OE low and the demux at A = S = 1, at typ, slow and the cold
       corner.
     - Built. The leakage bench holds every state 200 us at typ and
       slow, fails a hold whose averages differ by more than 1%, and enters
       each state from the one before. A unit test walks a NOR2 through its
       states and sees state 11, entered from 10, fail with a 5 us hold, and
       ``test_short_hold_of_the_driver_with_oe_low_after_z_low_fails`` sees
       the line driver's state with OE low and A high, entered with Z low,
       17.9% apart after 5 us at typ. The demux at A = S = 1 agrees with its
       operating point within 0.001% after the full hold, and a unit test
       runs a 5 us hold on it that the settling check refuses. ``make
       corners`` holds every state 2 ms at the cold corner, where every
       slice, column and kit-cell block settled within 0.02%, and the
       results note gives its run.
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
     - Seven kit-cell arrays, each on an analog pad of its own, in the pad
       ring that T4 sets.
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
     - Built. Every slice has a stacked, a side-by-side and a kit-cell tile,
       asdec_postdec_nor2 and asdec_postdec_nand2 included, and the pair tile
       places every ordered pair of the eight slices side by side.
   * - R9
     - The three-state Z pin has no capacitance
     - medium
     - Z's capacitance is measured with OE low at both levels of A, the larger
       kept, and the writer refuses a three-state pin without one.
     - The liberty and arcs checks on asdec_linedrv_tri, and a unit test of
       the writer's refusal.
     - Built. ``signoff/periphery.toml`` runs the liberty and arcs checks on
       asdec_linedrv_tri, whose Z capacitance is measured with OE low at both
       levels of A.
       ``test_three_state_output_without_capacitance_refused`` shows the
       writer's refusal, and ``make handcheck`` holds the measured
       capacitance to a sum from the kit's model parameters.
   * - R10
     - The pass-transistor demux output never reaches 80% of VDD
     - medium
     - The demux's Y pins are held with ``levels`` and carry only a
       direction, and its ring stage delay comes from a two-stage bench.
     - ``signoff run`` with no Y arcs on asdec_demux2_pt, and its rings
       against prediction at typ and slow.
     - Built in part. asdec_demux2_pt's Y pins carry only a direction and a
       function in the periphery Liberty, ``signoff/periphery.toml`` gives
       them ``levels`` at the reduced swing, and its bench's swing rows bound
       both levels of each output. The rings wait for the ring benches.
   * - S1
     - The leakage formula cancels leakage that leaves through a low input
     - high
     - Leakage is the current from VDD plus the current from inputs held
       high only, in the bench and in Liberty.
     - Leakage cases for asdec_mux2_tg at S = 0, A0 = 0, A1 = 1 and for
       2-4LPI at A = B = 0.
     - Built. The leakage bench and the Liberty use the definition. In the
       leakage bench of ``signoff run`` on commit 0637c2d, 2-4LPI at A = B = 0
       and typ draws 236.5 pA from VDD, and its two low inputs sink 221.0 pA
       of it, so the net input current would read 15.4 pA. A unit test holds
       the same on a NOR2, and
       ``test_mux_leakage_from_a1_is_counted_not_netted`` runs the review's
       case on asdec_mux2_tg. There VDD draws 55.3 pA and A1 delivers
       61.1 pA, the bench counts their sum, and the netted currents would
       read 34.7 pA.
   * - S2
     - Liberty hides the output load from the cell that drives a pass input
     - high
     - max_capacitance = 5 fF on every pass-path output. Pin capacitance
       stays charge over swing with the output unloaded.
     - ``tests/test_liberty.py``, which reads max_capacitance on every output
       of the committed Liberty files (5 fF on the pass outputs, asdec_mux2_tg's
       Y among them), and the ring prediction rows.
     - Built in part. The ring prediction rows wait for the rings.
   * - S3
     - The die cannot measure delay beside the kit-cell equivalents
     - high
     - Each kit-cell equivalent gets the two rings of the slice it is
       compared with, built the same way, and a reference ring holds only the
       stage inverters and the enable stage.
     - The die's LVS with every ring listed, and the prediction rows of the
       kit-cell rings.
     - Not built. The 14 kit-cell rings and the reference ring stand in
       ``signoff/pending``.
   * - S4
     - Slices that abut well with themselves can break spacing beside a
       different slice
     - medium
     - Every drawn shape apart from rails, tap strips, NWell and implants
       keeps half its spacing rule from each edge of the slice, and a pair
       tile puts every ordered pair of different slices side by side with kit
       inverters at both ends.
     - The edge-margin measurement ``asdec.margins`` with
       ``tests/test_margins.py``, run on every slice in ``make check``, and
       DRC and LVS of the pair tile asdec_tile_pairs in
       ``signoff/arrays.toml``.
     - Built.
   * - S5
     - Spec rows of the arrays configuration that name no corner run cold in
       CI
     - medium
     - Every spec row of ``signoff/arrays.toml`` names its corners. Rows that
       rest on Liberty and the columns' benches run at typ and slow, and the
       leakage arrays at all three corners.
     - ``signoff validate`` in ``make check``, and a corner list on every row
       added to ``signoff/arrays.toml``.
     - Built. Every spec row of ``signoff/arrays.toml``, those of the kit-cell
       blocks and the columns, names typ and slow with a reason.
   * - T1
     - An analog die configuration without a bench fails every run
     - high
     - An analog die gets a locked limits file with the three analog corners
       once its own plan has chosen its kind, and one bench. That bench is a
       DC operating point of the extracted die, in which each array pad's
       current lies between N times its cell's least and greatest leakage.
     - ``signoff run signoff/die.toml``, with the cut-supply fault caught by
       LVS and by the bench.
     - Not built. The die's pad-current bench stands in ``signoff/pending``.
   * - T2
     - The Liberty walk predicts rings through a propagate path too fast
     - high
     - A stage entered at a propagate input is predicted from a two-stage
       bench of the extracted inverter driving the extracted slice at the
       ring's load. Control and static paths keep the Liberty walk.
     - The ring prediction rows at typ and slow.
     - Not built. The rule is in the Characterisation note, and the ring rows
       stand in ``signoff/pending``.
   * - T3
     - The pass-path max_capacitance is below the load of the columns' own
       predecoded lines
     - medium
     - The limit stays for users of the Liberty views, with its bound
       corrected to about 20 ps per stage at typ. The columns carry no
       Liberty and are judged by their own bench, whose inputs are driven
       through real inverters.
     - The columns' 256-transition benches at typ and slow.
     - Built. The three columns decode all 256 transitions at typ and slow
       with full swing in ``signoff/arrays.toml``, with their predecoded
       lines carrying about 38 fF, and the results note gives their figures.
   * - T4
     - Bond pads do not fit the die with ten pad places a side
     - medium
     - Nine places a side, a pad ring of 1080 um and a core of 720 um, about
       1.22 mm with the bond pads outside the IO cells.
     - The die's DRC with density.
     - Not built. Waits for the die.
   * - T5
     - A one-row slice stacked on an even-height slice shorts VDD to VSS
     - medium
     - Stacking follows the rails, so a slice's bottom rail carries the same
       supply as the top rail of the slice below it. A one-row slice goes
       unflipped above an even-height slice and mirrored below one.
     - A unit test of the stacking rule in ``tests/test_tiles.py``, and the
       pair tile's LVS in ``signoff/arrays.toml``.
     - Built in part. The pair tile stacks each ordered pair of slices of
       equal width by the rail rule, and its LVS passes with the two one-row
       postdecoder slices stacked on each other. No even-height slice is
       2.40 um wide, so the one-row slice on an even-height one is covered by
       the unit test alone. A 4-16 column stacks them on each other too.
   * - U1
     - The macros' fast-corner Liberty is neither built nor checked in CI
     - high
     - The macros carry the typical and slow Liberty that CI builds. At the
       fast corner ``signoff`` times them on the typical view with its 10%
       derate.
     - ``signoff run signoff/die.toml`` timing at its three corners, since
       the scan block became part of the die in the fifth round (W1).
     - Not built. Waits for the die.
   * - U2
     - The CI budget has no margin, and the die stage is shorter than the
       pad-ring probe alone
     - high
     - The die stage's budget comes from the probe and the plan shows the
       total over the limit. The die's own plan measures the probe on 2 cores
       and cuts work before the die is drawn.
     - The stage times that ``.ci/run`` prints, with their table in the
       results note.
     - Built for the stages that exist.
   * - U3
     - A locked analog die limits file rules out a block die
     - medium
     - The die's limits file is written and locked once the die's own plan
       has chosen its kind. A block die keeps its pad-current bench in an
       analog configuration.
     - ``signoff lock`` through ``signoff run``, and ``signoff validate`` on
       every limits file in ``make check``.
     - Built. The locked ``signoff/die.limits.toml`` is of kind block, and
       ``make check`` validates it. No ``signoff/die.toml`` includes it yet.
   * - U4
     - Gating on OPEN lets the other configurations run as if the central
       slices had passed, and macros without netlists fail the block's LVS
     - medium
     - A FAIL of ``signoff/asdec.toml`` ends CI, and with OPEN the others
       still run with the central rows printed first. Every macro gives its
       schematic as netlist, and the configurations run in the order asdec,
       periphery, arrays, die.
     - ``scripts/signoff-all``, which runs ``signoff/asdec.toml`` first and
       stops on its FAIL, with ``tests/test_signoff_order.py``.
     - Built in part. The macro netlists wait for the die.
   * - U5
     - A pass output's max_capacitance leaves little wire to its capture flop
     - medium
     - A placement script puts every capture flop against its slice's output
       edge, and the die's document states the wire bound.
     - The block's electrical check in ``signoff run signoff/die.toml``.
     - Not built. Waits for the die and its placement script.
   * - W1
     - A flat analog die takes 48 minutes of sign-off on two cores
     - high
     - The die is one routed block, kind block, placed by our floorplan
       through OpenROAD and assembled by our klayout.db script with seal ring
       and fill. The scan block is part of it.
     - The die stage's time on two cores in the results note.
     - Not built. Waits for the die.
   * - W2
     - The characterisation pool runs one job at a time on two cores
     - medium
     - The pool is as wide as the process's CPU affinity, or a count passed
       as ``JOBS``, and never reads the load average.
     - Unit tests of the width in ``tests/test_characterise.py``, and the
       Liberty stage's time on two pinned cores.
     - Built. The tests cover the width from the affinity with a high load
       average, from a given count, a count of 0 or less refused, the width
       never above the jobs, and two jobs that can only finish side by side.
       The results note has the stage's time from a pinned run.
   * - W3
     - The slices' rails reach no power grid as macros, and their output pins
       are stubs beside OBS
     - high
     - The placement script puts each slice on a row whose bottom rail is
       VSS, cuts the rows at its edges and bridges its rails. Every Metal2
       shape of a pin's net is PIN, and every signal pin carries antenna
       areas.
     - The LEF writer's tests of whole-net pins and antenna areas, and the
       die's grid, routing and antenna checks.
     - Built for the LEF. ``tests/test_lef.py`` holds whole-net pins, the
       areas against a count from the kit's rules on asdec_postdec_nor2, and
       failing netlists, and ``[[rebuilt]]`` holds the committed LEF to the
       rebuilt one. The placement script and the die's checks wait for the
       die.
   * - W4
     - The README's ``make`` fails on a fresh machine
     - medium
     - ``make`` creates the venv, and ``.ci/run`` uses the same target.
     - ``make`` and ``make check`` on a fresh clone with an empty HOME.
     - Built. ``.ci/run`` calls ``make venv`` and then ``make`` and
       ``make check``, on a fresh clone with an empty HOME.
   * - V1
     - Arrays, rings and pads have no Liberty in the die
     - high
     - Arrays and rings get a small Liberty and a Verilog model, and the kit's
       sg13g2_io Liberty is extra_lib at every corner.
     - The macros and power checks of ``signoff run signoff/die.toml``.
     - Not built. Waits for the arrays, the rings and the die.
   * - V2
     - The counter's clock fails at the slow corner for short rings
     - high
     - Every ring has at least 14 stage inverters, which puts the reference
       ring near 0.91 ns at typ.
     - The ring issue's periods, and the die's slack at the slow corner.
     - Not built. Waits for the rings.
   * - V3
     - An array's VDDA meets the kit rows' VDD at its sides
     - high
     - Five sites clear of kit cells on both sides of every array in every
       row it spans, the rows cut there, VSS alone bridged and VDDA fed by its
       strap.
     - The die's DRC and LVS.
     - Not built. Waits for the arrays and the die.

Notes on the findings
---------------------

**R1.** A 104-transistor column has 64 arcs. Looped in one ngspice process, a
25-point table took 65 s per arc on a schematic stand-in. Three columns at two
corners make 384 arcs, which would take about 3.5 hours on 2 cores before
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

**R8.** The four-row slices have VSS at both edges, so their tiles check the
Metal2 margin beside an unflipped neighbour and the mirrored stack but not the
rail rule. The postdecoder tiles stack a one-row slice on its mirror, VDD on
VDD, where stacking it unflipped would put a VDD rail on a VSS rail.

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
it. We bound the load instead of adding it to the pin, because ``signoff``
compares pin capacitance with its own figure within a factor of 1.35.

**S3.** Before the fix all 24 rings were of our slices. After fabrication a
2-4LP ring would give its period with no measured kit-cell 2-4 decoder beside
it, and the delay comparison would rest on simulation alone.

**S4.** Take a slice X with Metal1 0.16 um from its left edge and 0.02 um from
its right, and a slice Y the reverse. X beside X and Y beside Y leave 0.18 um
and pass, while X beside Y leaves 0.04 um and fails, although that placement
is legal.

**T1.** ``signoff run --only spec`` on a minimal analog die configuration
reported that it had no spec row and ended in FAIL, while ``signoff
validate`` passed the same file.

**T2.** A transmission-gate mux stage of a kit-size inverter and the gate,
with 1 fF of wire per node, took 73.3 and 70.8 ps per edge at typ. The walk
with the gate's unloaded pin capacitance gave 52.7 and 52.3 ps, which is 28%
and 26% low, and slow came out the same. Through the pass device the inverter
also carries the next inverter's gate, and its slower slew slows the gate.

**T3.** Every output of 2-4LPI and three of 2-4HPI are pass outputs. In a
column each drives four postdecoder inputs and a Metal2 line the column's
full height, 18 to 22 fF in all.

**T5.** Stacked by the older rule of mirroring each slice relative to the one
below, a one-row slice meets an even-height slice once with VSS on VDD, and
its ptap strip lands inside the lower slice's NWell.

**U4.** With one central DRC or LVS item pending, ``signoff/asdec.toml`` ended
OPEN and the other configurations ran as if the central slices had passed.
Without netlists ``signoff`` trusts a macro's inside only after a whole
passing DRC and LVS run, so every central macro failed the block's LVS.

**U5.** A capture sg13g2_sdfrbpq_1 D pin is 2.59 fF at slow and the
platform's wire is 0.194 fF/um at max RC, which leaves about 12 um of wire
under the limit. A flop placed 25 um away would fail the block's electrical
check.

**W2.** In a ``.ci/run`` pinned to two cores the pool was the cores less the
machine's load average, which the earlier stages and the pool's own ngspice
kept near 1. One ngspice ran through the whole Liberty stage, and its time
followed whatever else the machine was doing.

**W3.** pdngen stops the kit rows' followpins 0.44 um short of a slice and
reports nothing until the flow's final power check. Each output's PIN was a
0.2 um strip at the edge with the rest of its Metal2 under OBS, so the router
left sideways on Metal2, where a resizer buffer gave a short that 32 router
iterations never cleared.

**W4.** On a fresh clone ``make`` stopped at the Liberty step with ``No
module named 'liberty'``, because only ``.ci/run`` made the venv.
