Results
=======

Slice redraw
------------

The first two slices had their devices right of a channel that held only the
Metal2 tracks. We redrew both with the devices under the tracks, each row
ending in its output gate, and the tracks spread two grid steps apart where
they share rows. The template note describes the floorplan.

The figures before come from ``signoff run signoff/asdec.toml`` and
``signoff extract signoff/asdec.toml`` on commit f4aa76d, the figures after
from the same two commands on commit 88ce580. The largest coupling is the sum
of the extracted capacitors between two input or inverted-input nets, as
``python -m asdec.coupling`` prints it.

.. list-table::
   :header-rows: 1

   * - Slice
     - Width (um)
     - LEF area (um2)
     - ``area_um2``
     - ``wiring_fF``
     - Largest coupling
   * - asdec_dec2to4_lp before
     - 5.28
     - 79.8
     - 89.6
     - 16.2
     - B and AN, 2.98 fF
   * - asdec_dec2to4_lp after
     - 3.84
     - 58.1
     - 67.2
     - 11.1
     - A and AN, 1.22 fF
   * - asdec_dec2to4_cmos before
     - 5.76
     - 87.1
     - 97.1
     - 16.2
     - B and AN, 2.16 fF
   * - asdec_dec2to4_cmos after
     - 4.32
     - 65.3
     - 74.7
     - 12.2
     - AN and BN, 0.88 fF

Both slices reach the widths that the template repair asked for, 8 grid steps
for 2-4LP and 9 for the 20T. The kit cells they replace, two sg13g2_inv_1 and
four sg13g2_nor2_1, cover 39.9 um2, so the 20T still takes 1.64 times their
area. A row of the 20T holds an inverter and a NOR2 in 3.36 um of kit cells,
and the rest of our width goes to the four tracks and the output's Metal2.

Neither slice meets the 8 fF wiring bound, and 2-4LP also misses the 1 fF
track coupling bound. Both stand in ``signoff/pending`` with these figures.

- 2-4LP needs its three tracks in all four rows, because A, B and AN each
  drive a gate or a pass device in every row. In 3.84 um they fit only two
  grid steps apart, so A and AN face each other over 11.6 um. The kit's Metal2
  sidewall rule gives 0.66 fF for that alone (40.981 aF/um over a 0.727 um
  effective gap), and the rest of the 1.22 fF is fringe from each track to the
  other net's Metal1 below, which Magic counts out to 8 um.
- In both slices every row's gate sits at the right, so the lane wires that
  reach it cross most of the slice. The tracks, the lane wires and the output
  Metal2 make up most of the wiring.

The other central slices
------------------------

The four slices added after the redraw use its floorplan. The figures come from
``signoff run signoff/asdec.toml`` and ``python -m asdec.coupling`` on commit
a25bd87, which gives the first two slices the figures above unchanged.

.. list-table::
   :header-rows: 1

   * - Slice
     - Width (um)
     - LEF area (um2)
     - ``area_um2``
     - ``wiring_fF``
     - Largest coupling
   * - asdec_dec2to4_cmos_inv
     - 4.32
     - 65.3
     - 74.7
     - 12.2
     - AN and BN, 0.88 fF
   * - asdec_dec2to4_hp
     - 3.84
     - 58.1
     - 67.2
     - 10.7
     - A and AN, 0.89 fF
   * - asdec_dec2to4_lpi
     - 3.84
     - 58.1
     - 67.2
     - 11.5
     - A and AN, 1.07 fF
   * - asdec_dec2to4_hpi
     - 3.84
     - 58.1
     - 67.2
     - 11.1
     - B and AN, 0.86 fF

2-4HP and 2-4HPI meet the 1 fF coupling bound because their AN track spans
three rows, not four. 2-4LPI misses it as 2-4LP does, and no slice meets the
8 fF wiring bound. Each miss stands in ``signoff/pending`` with its figure.

Kit-cell equivalents
--------------------

The kit-cell blocks of the two 20T decoders sit on the same template, so their
figures compare with the slices' directly. ``signoff run signoff/arrays.toml``
on commit f336b6e gives these.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - ``area_um2``
     - ``wiring_fF``
     - Slice of the same form
   * - kit_dec2to4_nor
     - 4.32
     - 74.7
     - 12.2
     - asdec_dec2to4_cmos, 74.7 um2 and 12.2 fF
   * - kit_dec2to4_nand
     - 4.32
     - 74.7
     - 13.4
     - asdec_dec2to4_cmos_inv, 74.7 um2 and 12.2 fF

On the template, the kit cells need the same width as our 20T slices, and their
wiring is no lighter. The comparison of delay, power and leakage waits for the
paper and leakage benches.

Edge margins
------------

``make margins`` on commit 88ce580 gives the least margin of each layer from
any slice edge. Every layer keeps its margin, the Activ of both slices exactly.

.. list-table::
   :header-rows: 1

   * - Layer
     - Required (um)
     - asdec_dec2to4_lp (um)
     - asdec_dec2to4_cmos (um)
   * - Activ
     - 0.105
     - 0.105
     - 0.105
   * - GatPoly
     - 0.09
     - 0.360
     - 0.360
   * - Cont
     - 0.09
     - 0.175
     - 0.175
   * - Metal1
     - 0.09
     - 0.125
     - 0.125
   * - Via1
     - 0.11
     - 0.575
     - 0.160
   * - Metal2, and the left margin
     - 0.105 and 0.48
     - 0.620
     - 0.620

Coupling against a second calculation
-------------------------------------

``tests/test_coupling.py`` draws two parallel Metal2 lines 10 um long,
extracts them with Magic and the kit's rules, reads the netlist with
``asdec.coupling`` and compares it with the sidewall rule read from the kit's
extraction file. One run of that test gave these values. The test holds them
within 15%, which a double count or a missed capacitor would break.

.. list-table::
   :header-rows: 1

   * - Spacing (um)
     - Magic (fF)
     - Sidewall rule (fF)
   * - 0.21
     - 2.277
     - 2.315
   * - 0.76
     - 0.561
     - 0.564
   * - 2.0
     - 0.208
     - 0.208

CI stage times
--------------

We hold every CI stage to the budget that the Asdec architecture plan gives it
for a 2-core machine, and ``.ci/run`` prints each stage's wall time. The times
below come from one ``.ci/run`` of commit d4aeeb2 on a clean clone with an
empty HOME and a read-only copy of the shared folder beside it, pinned to two
cores with ``taskset -c 0,1`` on an 8-core machine. The whole run took about
21 minutes and passed.

.. list-table::
   :header-rows: 1

   * - Stage in the plan
     - Budget
     - Stages of ``.ci/run``
     - Measured
   * - Install, unit tests
     - 3 min
     - install, unit-tests
     - 59 s
   * - Build and extract the cells, tiles and arrays
     - 4 min
     - build without the Liberty, extract-count, edge-margins
     - 16 s
   * - Liberty of 12 slices at 2 corners
     - 14 min
     - the Liberty within build, 6 slices
     - 18 min 1 s
   * - ``signoff run`` on asdec.toml and periphery.toml
     - 8 min
     - validate, signoff-asdec
     - 77 s
   * - ``signoff run signoff/arrays.toml``
     - 10 min
     - signoff-arrays
     - 30 s
   * - Scan block
     - 9 min
     - not built
     -
   * - Die build and ``signoff run signoff/die.toml``
     - 23 min or more
     - not built
     -

The Liberty line is the sum of the two corners that ``asdec.characterise``
printed, 597 s at typ and 484 s at slow. The six central slices alone take more
than the budget of all twelve, so the characterisation stands in
``signoff/pending`` until it fits. ``make lib`` of commit fe6855a, whose
characterisation commit d4aeeb2 keeps unchanged, took about 5 minutes of wall
time for both corners on all eight cores. The run holds the six
central slices, their 18 tiles, the pair tile, the two kit-cell blocks, both
corners' Liberty and the two planted A/B faults. periphery.toml does not exist
yet. Each stage's time is measured again as its parts land.

Pinning to two cores limits the processes to two cores but not to a 2-core
machine's memory or disk. We did not look at how many workers ``signoff``
starts under the pinning.
