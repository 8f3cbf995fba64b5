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
wiring is no lighter. The paper and leakage benches below compare them in
delay, power and leakage.

Paper bench and leakage
-----------------------

The figures come from ``signoff run signoff/asdec.toml`` and
``signoff run signoff/arrays.toml`` in one ``.ci/run`` of commit 0637c2d on a
clean clone, as ``make report`` printed them there. Every central slice and both kit-cell blocks decode all 16
transitions at both corners without an error, and every output ends each step
within 0.01% of VDD of its rail. DC and transient leakage agree within 0.17% in
every state, and every hold settles within 0.16%.

.. list-table:: Paper bench, worst delay (ps), average power (uW) and PDP (fJ)
   :header-rows: 1

   * - Cell
     - Delay typ
     - Power typ
     - PDP typ
     - Delay slow
     - Power slow
     - PDP slow
   * - asdec_dec2to4_lp
     - 124.0
     - 10.214
     - 1.266
     - 197.0
     - 8.215
     - 1.619
   * - asdec_dec2to4_hp
     - 110.1
     - 10.044
     - 1.106
     - 171.4
     - 8.060
     - 1.382
   * - asdec_dec2to4_cmos
     - 116.7
     - 11.183
     - 1.305
     - 187.0
     - 8.941
     - 1.672
   * - kit_dec2to4_nor
     - 116.7
     - 10.746
     - 1.254
     - 186.9
     - 8.584
     - 1.604
   * - asdec_dec2to4_lpi
     - 120.3
     - 10.288
     - 1.238
     - 196.3
     - 8.257
     - 1.620
   * - asdec_dec2to4_hpi
     - 94.4
     - 10.158
     - 0.959
     - 153.3
     - 8.140
     - 1.248
   * - asdec_dec2to4_cmos_inv
     - 106.0
     - 11.240
     - 1.191
     - 171.3
     - 8.979
     - 1.538
   * - kit_dec2to4_nand
     - 105.4
     - 11.087
     - 1.169
     - 170.5
     - 8.858
     - 1.510

.. list-table:: Standby leakage per input state AB (pA, DC)
   :header-rows: 1

   * - Cell
     - 00 typ
     - 01 typ
     - 10 typ
     - 11 typ
     - 00 slow
     - 01 slow
     - 10 slow
     - 11 slow
   * - asdec_dec2to4_lp
     - 139.3
     - 250.3
     - 173.5
     - 284.5
     - 1048
     - 1475
     - 1366
     - 1793
   * - asdec_dec2to4_hp
     - 154.6
     - 242.8
     - 234.4
     - 295.3
     - 1053
     - 1615
     - 1582
     - 1790
   * - asdec_dec2to4_cmos, kit_dec2to4_nor
     - 315.4
     - 349.6
     - 349.6
     - 383.8
     - 1743
     - 2061
     - 2061
     - 2379
   * - asdec_dec2to4_lpi
     - 236.5
     - 189.2
     - 270.6
     - 223.4
     - 1479
     - 1016
     - 1796
     - 1334
   * - asdec_dec2to4_hpi
     - 239.1
     - 225.0
     - 268.8
     - 243.2
     - 1506
     - 1136
     - 1785
     - 1337
   * - asdec_dec2to4_cmos_inv, kit_dec2to4_nand
     - 308.0
     - 342.2
     - 342.2
     - 376.4
     - 1399
     - 1717
     - 1717
     - 2035

Our 20T slices and the kit-cell blocks hold the same devices in the same
circuit, and their leakage agrees to five digits. The blocks draw 4.1% and
1.4% less power than our 20T and 20T inverting slices, with the same delay
within 0.6 ps. Their wiring totals are no lighter, so the gap lies in the
switching nets and was not traced further.

The paper compares each mixed-logic slice with its 20T counterpart (Section
IV.C). The table gives the percentage by which each slice is smaller, faster
or lower at typ than its counterpart, ours first and the paper's second. A
negative value is a cost. Leakage is the mean of the four states, which the
paper does not give. The kit-cell blocks stand where the 20T slices stand in
the table, and ``make report`` prints those gains too.

.. list-table:: Gains at typ against the 20T counterpart, ours and the paper's (%)
   :header-rows: 1

   * - Slice
     - Area
     - Delay
     - Power
     - PDP
     - Leakage
   * - asdec_dec2to4_lp
     - 10.0
     - -6.2 and -26.7
     - 8.7 and 9.3
     - 3.0 and -15.7
     - 39.4
   * - asdec_dec2to4_hp
     - 10.0
     - 5.7 and 4.3
     - 10.2 and 8.2
     - 15.3 and 15.7
     - 33.7
   * - asdec_dec2to4_lpi
     - 10.0
     - -13.5 and 11.0
     - 8.5 and 13.3
     - -3.9 and 25.0
     - 32.8
   * - asdec_dec2to4_hpi
     - 10.0
     - 10.9 and 13.2
     - 9.6 and 11.2
     - 19.5 and 25.7
     - 28.7

Eight of the twelve gains fall short of the paper's, each by its own row in
``signoff/pending``. 2-4LPI misses the most. Its worst delay is I3 falling
when A and B rise together, and we have not analysed why it is slower than the
20T's worst. The mixed-logic slices leak 29% to 39% less than the 20T, because
fewer devices sit between VDD and VSS and gate leakage scales with the device
count.

Postdecoder slices
------------------

The postdecoder slices sit beside their kit cells' blocks on the same template.
The figures come from ``signoff run`` on signoff/periphery.toml and
signoff/arrays.toml in one ``.ci/run`` of commit 32c4cf9 on a clean clone,
as ``make report`` printed them there. Both slices and both blocks decode
every transition at both corners, with every output within 0.01% of VDD of its
rail at the end of each step, and DC and transient leakage agree within
0.001% in every state.

.. list-table:: Area and wiring
   :header-rows: 1

   * - Cell
     - Width (um)
     - ``area_um2``
     - ``wiring_fF``
   * - asdec_postdec_nor2
     - 2.40
     - 12.64
     - 2.81
   * - kit_nor2
     - 2.40
     - 12.64
     - 2.60
   * - asdec_postdec_nand2
     - 2.40
     - 12.64
     - 2.80
   * - kit_nand2
     - 2.88
     - 14.75
     - 3.12

.. list-table:: Paper bench, worst delay (ps), average power (uW) and PDP (fJ)
   :header-rows: 1

   * - Cell
     - Delay typ
     - Power typ
     - PDP typ
     - Delay slow
     - Power slow
     - PDP slow
   * - asdec_postdec_nor2
     - 57.7
     - 2.448
     - 0.141
     - 91.9
     - 1.958
     - 0.180
   * - kit_nor2
     - 62.1
     - 2.365
     - 0.147
     - 98.9
     - 1.889
     - 0.187
   * - asdec_postdec_nand2
     - 55.5
     - 2.454
     - 0.136
     - 90.5
     - 1.960
     - 0.177
   * - kit_nand2
     - 53.6
     - 2.441
     - 0.131
     - 87.2
     - 1.950
     - 0.170

.. list-table:: Standby leakage per input state AB (pA, DC)
   :header-rows: 1

   * - Cell
     - 00 typ
     - 01 typ
     - 10 typ
     - 11 typ
     - 00 slow
     - 01 slow
     - 10 slow
     - 11 slow
   * - asdec_postdec_nor2
     - 62.47
     - 57.92
     - 80.68
     - 51.82
     - 244.1
     - 580.0
     - 444.7
     - 230.3
   * - kit_nor2
     - 62.47
     - 80.68
     - 57.92
     - 51.82
     - 244.1
     - 444.7
     - 580.0
     - 230.3
   * - asdec_postdec_nand2
     - 34.27
     - 51.01
     - 29.39
     - 130.9
     - 38.90
     - 125.9
     - 110.6
     - 879.6
   * - kit_nand2
     - 34.27
     - 29.39
     - 51.01
     - 130.9
     - 38.90
     - 110.6
     - 125.9
     - 879.6

- The NOR2 slice takes the kit block's area and is 7.1% faster, with 3.5%
  more power and 3.9% less PDP at typ. The kit block carries 0.21 fF less
  wiring, and we did not trace where the slice's extra power goes.
- The NAND2 slice is 14.3% smaller than its block, which needs one site more
  for the output, and is 3.6% slower with 0.5% more power.
- Each slice puts B at the supply end of its series pair, where the kit cell
  puts the input that our A drives. The states 01 and 10 trade leakage for
  that reason, and the mean over the states is the same to five digits.

Every figure in which a slice falls behind its kit block stands in
``signoff/pending`` with both values, the 20T slices' too.

Multiplexer and line driver
---------------------------

The multiplexer and the line driver sit beside their kit cells' blocks on the
same template. The figures come from ``signoff run`` on signoff/periphery.toml
and signoff/arrays.toml in one ``.ci/run`` of commit 1a39190 on a clean clone
pinned to two cores, as ``make report`` printed them there. All four cells
work every transition at both corners with every driven output within 0.6%
of VDD of its rail at the end of each step, and DC and transient leakage agree
within 0.48% in every state.

.. list-table:: Area and wiring
   :header-rows: 1

   * - Cell
     - Width (um)
     - ``area_um2``
     - ``wiring_fF``
   * - asdec_mux2_tg
     - 3.36
     - 16.86
     - 4.18
   * - kit_mux2
     - 4.80
     - 23.18
     - 5.88
   * - asdec_linedrv_tri
     - 5.28
     - 25.29
     - 7.37
   * - kit_ebufn2
     - 4.80
     - 23.71
     - 6.40

.. list-table:: Paper bench, worst delay (ps), average power (uW) and PDP (fJ)
   :header-rows: 1

   * - Cell
     - Delay typ
     - Power typ
     - PDP typ
     - Delay slow
     - Power slow
     - PDP slow
   * - asdec_mux2_tg
     - 75.4
     - 4.482
     - 0.338
     - 121.8
     - 3.622
     - 0.441
   * - kit_mux2
     - 162.7
     - 6.218
     - 1.012
     - 263.4
     - 4.969
     - 1.309
   * - asdec_linedrv_tri
     - 237.9
     - 15.107
     - 3.594
     - 379.0
     - 12.155
     - 4.607
   * - kit_ebufn2
     - 357.7
     - 13.883
     - 4.966
     - 565.4
     - 11.196
     - 6.330

.. list-table:: Standby leakage of the multiplexers per input state A0 A1 S (pA, DC)
   :header-rows: 1

   * - State
     - asdec_mux2_tg typ
     - kit_mux2 typ
     - asdec_mux2_tg slow
     - kit_mux2 slow
   * - 000
     - 52.54
     - 167.3
     - 576.8
     - 684.2
   * - 001
     - 86.73
     - 194.9
     - 894.5
     - 932.8
   * - 010
     - 112.7
     - 164.2
     - 904.3
     - 756.5
   * - 011
     - 142.3
     - 210.4
     - 998.8
     - 1368.8
   * - 100
     - 108.1
     - 182.8
     - 681.2
     - 1120.3
   * - 101
     - 146.9
     - 191.8
     - 1222.0
     - 1005.1
   * - 110
     - 47.61
     - 178.9
     - 129.2
     - 808.4
   * - 111
     - 81.80
     - 206.5
     - 446.8
     - 1057.0

.. list-table:: Standby leakage of the drivers per input state A OE (pA, DC)
   :header-rows: 1

   * - State
     - asdec_linedrv_tri typ
     - kit_ebufn2 typ
     - asdec_linedrv_tri slow
     - kit_ebufn2 slow
   * - 00, Z floating
     - 153.3
     - 104.5
     - 968.3
     - 698.3
   * - 01
     - 309.8
     - 254.3
     - 1689.3
     - 1097.7
   * - 10, Z floating
     - 142.3
     - 146.0
     - 690.2
     - 853.6
   * - 11
     - 339.4
     - 217.3
     - 2008.2
     - 754.8

kit_ebufn2's states are listed by our OE, so its TE_B is the complement.

- The multiplexer is 27% smaller than its kit block, with 54% less delay, 28%
  less power and 67% less PDP at typ. Its transmission gates pass the inputs
  where sg13g2_mux2_1 restores through an output stage, so the mux's delay
  leans on the drivers of A0 and A1, as the Cells note says. At typ it leaks
  less in every state. At slow it leaks more in the states 010 and 101.
- The line driver is one grid step wider than its block. Its unstacked output
  stage makes it 33% faster at typ, and it draws 8.8% more power and leaks
  more in three of the four states at typ, each standing in
  ``signoff/pending``.
- The driver's Z floats in two states. At typ, Z in state 10, entered with Z
  low, ended the 200 us hold 13.1 mV from its operating point and still moved
  34.5 mV over the last quarter. kit_ebufn2's Z with TE_B low and A high
  ended 159 mV short and moved 51.6 mV. Both currents had settled within the
  1% rule.

Demultiplexers
--------------

The two demultiplexers sit beside each other and beside kit_demux2 on the
same template. The figures come from ``signoff run`` on
signoff/periphery.toml and signoff/arrays.toml in one ``.ci/run`` of commit
48a0560 on a clean clone pinned to two cores, as ``make report`` printed them
there. All three cells work every transition at both corners. asdec_demux2_cmos
and kit_demux2 end every step within 0.0001% of VDD of a rail, and
asdec_demux2_pt's highest low is under 0.0001% of VDD while its lowest high
is 0.647 VDD at typ and 0.627 VDD at slow, above the 0.55 VDD of its reduced
swing. DC and transient leakage agree within 0.28% in every state.

.. list-table:: Area and wiring
   :header-rows: 1

   * - Cell
     - Width (um)
     - ``area_um2``
     - ``wiring_fF``
   * - asdec_demux2_pt
     - 2.88
     - 26.88
     - 5.05
   * - asdec_demux2_cmos
     - 3.36
     - 30.72
     - 7.54
   * - kit_demux2
     - 4.32
     - 38.40
     - 7.35

.. list-table:: Paper bench, worst delay (ps), average power (uW) and PDP (fJ)
   :header-rows: 1

   * - Cell
     - Delay typ
     - Power typ
     - PDP typ
     - Delay slow
     - Power slow
     - PDP slow
   * - asdec_demux2_pt
     - 66.9
     - 4.082
     - 0.273
     - 107.1
     - 3.252
     - 0.348
   * - asdec_demux2_cmos
     - 105.9
     - 7.199
     - 0.762
     - 171.9
     - 5.758
     - 0.990
   * - kit_demux2
     - 103.3
     - 6.534
     - 0.675
     - 167.6
     - 5.228
     - 0.876

asdec_demux2_pt's delay runs to half of the level its output reaches, as the
Characterisation note says, and the others' to VDD/2.

.. list-table:: Standby leakage per input state AS (pA, DC)
   :header-rows: 1

   * - Cell
     - 00 typ
     - 01 typ
     - 10 typ
     - 11 typ
     - 00 slow
     - 01 slow
     - 10 slow
     - 11 slow
   * - asdec_demux2_pt
     - 70.78
     - 104.98
     - 81.13
     - 115.33
     - 129.6
     - 447.2
     - 348.8
     - 666.5
   * - asdec_demux2_cmos
     - 225.8
     - 259.9
     - 309.8
     - 344.0
     - 1151.2
     - 1468.9
     - 1689.6
     - 2007.2
   * - kit_demux2
     - 210.2
     - 244.4
     - 273.8
     - 308.0
     - 1123.4
     - 1441.1
     - 1448.3
     - 1766.0

The pass-transistor demultiplexer study ("Performance analysis of 1:2
demultiplexers in pass-transistor and CMOS logic", Table 2 and Section III)
compares the same two circuits at its own process and 1.2 V. It gives the
area of the 6T as half that of the 14T and no PDP or leakage.

.. list-table:: asdec_demux2_pt against asdec_demux2_cmos at typ, percent less
   :header-rows: 1

   * - Figure
     - Ours
     - The study's
   * - Area
     - 12.5
     - 50.0
   * - Delay
     - 36.8
     - 82.8
   * - Power
     - 43.3
     - 77.2
   * - PDP
     - 64.1
     - not given
   * - Mean leakage
     - 67.3
     - not given

- The 6T is smaller, faster and lower in power and leakage than the 14T at
  both corners, by less than the study gives. Our area counts the rails, taps
  and tracks of the template, which both slices share, so the 6T's six
  devices save one grid step of 2.88 um against 3.36 um.
- asdec_demux2_cmos falls behind kit_demux2 in delay by 2.5%, in power by
  10.2% and in mean leakage by 9.9% at typ. The kit's sg13g2_and2_1 draws its
  NAND2 at 0.64 and 0.84 um, where the plan sizes every device at X1, and each
  figure stands in ``signoff/pending``. kit_demux2 is 4.32 um wide, a site
  more than its cells, and takes the pass-transistor slice's A track.
- The plan also sets the 6T beside a single sg13g2_nand2_1. That block,
  kit_nand2, stands in the Postdecoder slices section with its figures from
  the same benches, and one NAND2 is faster than either demultiplexer at typ.
- ``make handcheck`` holds asdec_demux2_pt's high level at typ to VDD less
  its pass device's threshold. The level, 0.777 V, lies 16.7% above the
  0.666 V of that figure, outside the 10% the check allows, and stands in
  ``signoff/pending``.

4-16 columns
------------

The figures come from ``signoff run signoff/arrays.toml`` in the ``.ci/run``
of commit 038d5fe on a clean clone pinned to two cores, as ``make report``
printed them there. All three columns decode the 256 transitions at typ and
slow without an error, and every output ends each step within 0.01% of VDD of
its rail.

.. list-table:: 256-transition paper bench, worst delay (ps), average power (uW) and PDP (fJ)
   :header-rows: 1

   * - Column
     - ``area_um2``
     - Delay typ
     - Power typ
     - PDP typ
     - Delay slow
     - Power slow
     - PDP slow
   * - asdec_dec4to16_lp
     - 643.3
     - 364.3
     - 50.48
     - 18.39
     - 599.8
     - 40.38
     - 24.22
   * - asdec_dec4to16_hp
     - 643.3
     - 360.7
     - 50.13
     - 18.08
     - 596.6
     - 40.08
     - 23.92
   * - asdec_dec4to16_cmos
     - 672.6
     - 390.1
     - 53.73
     - 20.96
     - 646.3
     - 42.94
     - 27.75

.. list-table:: Gains at typ against the 104T column, ours and the paper's (%)
   :header-rows: 1

   * - Column
     - Area
     - Delay
     - Power
     - PDP
   * - asdec_dec4to16_lp
     - 4.3
     - 6.6 and 4.5
     - 6.1 and 7.4
     - 12.3 and 11.1
   * - asdec_dec4to16_hp
     - 4.3
     - 7.5 and 9.3
     - 6.7 and 6.5
     - 13.7 and 15.3

Both mixed-logic columns are faster and lower in power and PDP than the 104T
column, as in the paper (Section IV.C). Three of the six gains fall short of
the paper's, and each stands in ``signoff/pending`` with its figures. The
worst transition of asdec_dec4to16_lp and asdec_dec4to16_hp is D15 or D13
rising after its two predecoded lines fall, and that of the 104T column D12
rising.

The second simulation in ``make check`` adds the predecoder's worst delay at
the load of the heaviest line, 38.0 fF in the mixed-logic columns and 37.9 fF
in the 104T one, to the postdecoder's 57.7 ps at 3 fF.

.. list-table:: Column delay against the sum of its slices' delays at typ (ps)
   :header-rows: 1

   * - Column
     - Predecoder
     - Sum
     - Column
     - Sum against column
   * - asdec_dec4to16_lp
     - 301.9
     - 359.6
     - 364.3
     - -1.3%
   * - asdec_dec4to16_hp
     - 302.6
     - 360.3
     - 360.7
     - -0.1%
   * - asdec_dec4to16_cmos
     - 251.3
     - 309.0
     - 390.1
     - -20.8%

The mixed-logic columns agree within 1.3%. In the 104T column the sum falls
20.8% short, outside the 15% that the check allows, and the miss stands in
``signoff/pending``. The postdecoder's own bench drives its inputs through the
bench inverters with fast edges, while in the column they arrive as the slow
edges of loaded lines. We have not measured those edges, so how much of the
gap they explain is open.

Four corners
------------

``make corners`` adds the two fast corners, ff at 1.32 V and 125 C and at
-40 C. The fast figures below come from one run of ``make corners`` with
``JOBS=6`` on commit 1ee830a, and the typ and slow ones from ``signoff run``
in ``make check`` on the same netlists. Every cell decodes every transition at
both fast corners, and every leakage hold settled within 0.02% with DC and
transient within 0.04%, the 2 ms holds at -40 C included. States read the
inputs in name order: AB for the 2-4 slices, the postdecoders and the kit
blocks of both, A0 A1 S for the multiplexers, A OE for the line driver, A
TE_B for kit_ebufn2 and A S for the demultiplexers.

.. list-table:: Paper bench at the fast corners
   :header-rows: 1

   * - Cell
     - Delay 125 C (ps)
     - Power 125 C (uW)
     - PDP 125 C (fJ)
     - Delay -40 C (ps)
     - Power -40 C (uW)
     - PDP -40 C (fJ)
   * - asdec_dec2to4_cmos
     - 80.6
     - 14.17
     - 1.142
     - 74.65
     - 13.81
     - 1.031
   * - asdec_dec2to4_cmos_inv
     - 76.87
     - 14.2
     - 1.092
     - 69.6
     - 13.87
     - 0.9654
   * - asdec_dec2to4_lp
     - 84.75
     - 12.75
     - 1.081
     - 79.06
     - 12.52
     - 0.9896
   * - asdec_dec2to4_hp
     - 76.38
     - 12.7
     - 0.97
     - 70.03
     - 12.35
     - 0.8648
   * - asdec_dec2to4_lpi
     - 85.5
     - 12.8
     - 1.094
     - 78.11
     - 12.6
     - 0.9845
   * - asdec_dec2to4_hpi
     - 62.69
     - 12.74
     - 0.7984
     - 59.67
     - 12.47
     - 0.7442
   * - asdec_postdec_nor2
     - 40.14
     - 3.022
     - 0.1213
     - 36.68
     - 3.011
     - 0.1105
   * - asdec_postdec_nand2
     - 41.08
     - 3.009
     - 0.1236
     - 36.6
     - 3.017
     - 0.1104
   * - asdec_mux2_tg
     - 50.34
     - 5.502
     - 0.277
     - 47.99
     - 5.449
     - 0.2615
   * - asdec_linedrv_tri
     - 169.7
     - 18.55
     - 3.149
     - 153.3
     - 18.45
     - 2.829
   * - asdec_demux2_pt
     - 49.23
     - 5.201
     - 0.256
     - 43.57
     - 5.052
     - 0.2201
   * - asdec_demux2_cmos
     - 75.4
     - 9.051
     - 0.6825
     - 68.87
     - 8.871
     - 0.6109
   * - asdec_dec4to16_lp
     - 262.8
     - 64.46
     - 16.94
     - 237.5
     - 62.21
     - 14.77
   * - asdec_dec4to16_hp
     - 255.9
     - 64.13
     - 16.41
     - 233.5
     - 61.83
     - 14.44
   * - asdec_dec4to16_cmos
     - 290.7
     - 68.05
     - 19.78
     - 257.6
     - 66.27
     - 17.07
   * - kit_dec2to4_nor
     - 80.56
     - 13.6
     - 1.096
     - 74.7
     - 13.28
     - 0.9917
   * - kit_dec2to4_nand
     - 76.57
     - 13.98
     - 1.07
     - 69.28
     - 13.68
     - 0.9476
   * - kit_nor2
     - 42.47
     - 2.909
     - 0.1235
     - 39.36
     - 2.911
     - 0.1146
   * - kit_nand2
     - 40.06
     - 2.999
     - 0.1201
     - 35.39
     - 3.001
     - 0.1062
   * - kit_mux2
     - 111.5
     - 7.88
     - 0.8784
     - 103.8
     - 7.676
     - 0.7964
   * - kit_ebufn2
     - 247.8
     - 17.06
     - 4.228
     - 226.5
     - 17
     - 3.85
   * - kit_demux2
     - 74.73
     - 8.2
     - 0.6128
     - 67.81
     - 8.045
     - 0.5455

.. list-table:: Standby leakage per input state (pA, DC)
   :header-rows: 1

   * - Cell
     - State
     - typ
     - slow
     - fast 125 C
     - fast -40 C
   * - asdec_dec2to4_cmos
     - 00
     - 315.4
     - 1743
     - 57876
     - 656.3
   * - 
     - 01
     - 349.6
     - 2061
     - 69544
     - 721.1
   * - 
     - 10
     - 349.6
     - 2061
     - 69544
     - 721.1
   * - 
     - 11
     - 383.8
     - 2379
     - 81212
     - 785.8
   * - asdec_dec2to4_cmos_inv
     - 00
     - 308
     - 1399
     - 55374
     - 609.6
   * - 
     - 01
     - 342.2
     - 1717
     - 67042
     - 674.3
   * - 
     - 10
     - 342.2
     - 1717
     - 67042
     - 674.3
   * - 
     - 11
     - 376.4
     - 2035
     - 78710
     - 739.1
   * - asdec_dec2to4_lp
     - 00
     - 139.3
     - 1048
     - 17068
     - 381.5
   * - 
     - 01
     - 250.3
     - 1475
     - 49832
     - 519.5
   * - 
     - 10
     - 173.5
     - 1366
     - 28739
     - 446.2
   * - 
     - 11
     - 284.5
     - 1793
     - 61506
     - 584.2
   * - asdec_dec2to4_hp
     - 00
     - 154.6
     - 1053
     - 17176
     - 426
   * - 
     - 01
     - 242.8
     - 1615
     - 47841
     - 514.6
   * - 
     - 10
     - 234.4
     - 1582
     - 45100
     - 514.3
   * - 
     - 11
     - 295.3
     - 1790
     - 66176
     - 587
   * - asdec_dec2to4_lpi
     - 00
     - 236.5
     - 1479
     - 49418
     - 379.6
   * - 
     - 01
     - 189.2
     - 1016
     - 38904
     - 324.6
   * - 
     - 10
     - 270.6
     - 1796
     - 61081
     - 444.3
   * - 
     - 11
     - 223.4
     - 1334
     - 50568
     - 389.4
   * - asdec_dec2to4_hpi
     - 00
     - 239.1
     - 1506
     - 50545
     - 378.7
   * - 
     - 01
     - 225
     - 1136
     - 44193
     - 420.9
   * - 
     - 10
     - 268.8
     - 1785
     - 60583
     - 443.3
   * - 
     - 11
     - 243.2
     - 1337
     - 50812
     - 480.4
   * - asdec_postdec_nor2
     - 00
     - 62.47
     - 244
     - 10312
     - 99.55
   * - 
     - 01
     - 57.92
     - 580
     - 14829
     - 109.7
   * - 
     - 10
     - 80.68
     - 444.7
     - 16923
     - 159.1
   * - 
     - 11
     - 51.82
     - 230.3
     - 5495
     - 188.4
   * - asdec_postdec_nand2
     - 00
     - 34.27
     - 38.9
     - 1356
     - 91.37
   * - 
     - 01
     - 51.01
     - 125.9
     - 5398
     - 140.9
   * - 
     - 10
     - 29.39
     - 110.6
     - 4656
     - 48.71
   * - 
     - 11
     - 130.9
     - 879.6
     - 33648
     - 229.1
   * - asdec_mux2_tg
     - 000
     - 52.54
     - 576.8
     - 6059
     - 144.3
   * - 
     - 001
     - 86.73
     - 894.5
     - 17728
     - 209.1
   * - 
     - 010
     - 112.7
     - 904.3
     - 27349
     - 169.5
   * - 
     - 011
     - 142.3
     - 998.8
     - 38555
     - 187.8
   * - 
     - 100
     - 108.1
     - 681.2
     - 26887
     - 123
   * - 
     - 101
     - 146.9
     - 1222
     - 39017
     - 234.3
   * - 
     - 110
     - 47.61
     - 129.2
     - 5280
     - 97.46
   * - 
     - 111
     - 81.8
     - 446.8
     - 16948
     - 162.2
   * - asdec_linedrv_tri
     - 00
     - 153.3
     - 968.3
     - 31170
     - 260.5
   * - 
     - 01
     - 309.8
     - 1689
     - 66189
     - 584
   * - 
     - 10
     - 142.3
     - 690.2
     - 25132
     - 296.6
   * - 
     - 11
     - 339.4
     - 2008
     - 77711
     - 602.3
   * - asdec_demux2_pt
     - 00
     - 70.78
     - 129.6
     - 5641
     - 231.9
   * - 
     - 01
     - 105
     - 447.2
     - 17309
     - 296.7
   * - 
     - 10
     - 81.13
     - 348.8
     - 14995
     - 150.2
   * - 
     - 11
     - 115.3
     - 666.5
     - 26667
     - 215
   * - asdec_demux2_cmos
     - 00
     - 225.8
     - 1151
     - 44819
     - 418.9
   * - 
     - 01
     - 259.9
     - 1469
     - 56488
     - 483.7
   * - 
     - 10
     - 309.8
     - 1690
     - 66194
     - 584
   * - 
     - 11
     - 344
     - 2007
     - 77862
     - 648.8
   * - kit_dec2to4_nor
     - 00
     - 315.4
     - 1743
     - 57876
     - 656.3
   * - 
     - 01
     - 349.6
     - 2061
     - 69544
     - 721.1
   * - 
     - 10
     - 349.6
     - 2061
     - 69544
     - 721.1
   * - 
     - 11
     - 383.8
     - 2379
     - 81212
     - 785.8
   * - kit_dec2to4_nand
     - 00
     - 308
     - 1399
     - 55374
     - 609.6
   * - 
     - 01
     - 342.2
     - 1717
     - 67042
     - 674.3
   * - 
     - 10
     - 342.2
     - 1717
     - 67042
     - 674.3
   * - 
     - 11
     - 376.4
     - 2035
     - 78710
     - 739.1
   * - kit_nor2
     - 00
     - 62.47
     - 244
     - 10312
     - 99.55
   * - 
     - 01
     - 80.68
     - 444.7
     - 16923
     - 159.1
   * - 
     - 10
     - 57.92
     - 580
     - 14829
     - 109.7
   * - 
     - 11
     - 51.82
     - 230.3
     - 5495
     - 188.4
   * - kit_nand2
     - 00
     - 34.27
     - 38.9
     - 1356
     - 91.37
   * - 
     - 01
     - 29.39
     - 110.6
     - 4656
     - 48.71
   * - 
     - 10
     - 51.01
     - 125.9
     - 5398
     - 140.9
   * - 
     - 11
     - 130.9
     - 879.6
     - 33648
     - 229.1
   * - kit_mux2
     - 000
     - 167.3
     - 684.2
     - 27274
     - 366.8
   * - 
     - 001
     - 194.9
     - 932.8
     - 36752
     - 411
   * - 
     - 010
     - 164.2
     - 756.5
     - 30588
     - 329.5
   * - 
     - 011
     - 210.4
     - 1369
     - 47286
     - 390.7
   * - 
     - 100
     - 182.8
     - 1120
     - 37809
     - 346.5
   * - 
     - 101
     - 191.8
     - 1005
     - 40069
     - 373.7
   * - 
     - 110
     - 178.9
     - 808.4
     - 29352
     - 426
   * - 
     - 111
     - 206.5
     - 1057
     - 38830
     - 470.2
   * - kit_ebufn2
     - 00
     - 254.3
     - 1098
     - 43121
     - 587.8
   * - 
     - 01
     - 104.5
     - 698.3
     - 27462
     - 147.3
   * - 
     - 10
     - 217.3
     - 754.8
     - 30685
     - 511.3
   * - 
     - 11
     - 146
     - 853.6
     - 33049
     - 212.1
   * - kit_demux2
     - 00
     - 210.2
     - 1123
     - 43906
     - 380.9
   * - 
     - 01
     - 244.4
     - 1441
     - 55574
     - 445.7
   * - 
     - 10
     - 273.8
     - 1448
     - 58209
     - 515
   * - 
     - 11
     - 308
     - 1766
     - 69877
     - 579.7

- The hot fast corner leaks 40 to 271 times as much as typ in every state,
  and the cold one 1.1 to 3.6 times as much.
- The kit blocks of the 20T decoders and the postdecoders hold the same
  devices as the slices and leak the same to four digits. kit_nor2 and
  kit_nand2 trade the states 01 and 10, because our A drives the kit input
  whose series device sits at the supply.
- 2-4LPI and 2-4HPI leak more than the inverting 20T slice at the slow corner
  in the states 00 and 10, 2-4LPI 1479 and 1796 pA against 1399 and 1717 pA,
  2-4HPI 1506 and 1785 pA against the same. The schematics predicted it for
  A = 1 and B = 0. In every other state and at every other corner both leak
  less, and 2-4LP and 2-4HP leak less than the 20T slice everywhere. The four
  cases stand in ``signoff/pending``.

Hand checks
-----------

``make handcheck`` runs hand checks on the extracted 2-4LP and 20T at typ. The
figures are from its run in the same ``.ci/run``.

- The 00 to 01 step of 2-4LP draws 4.529 fJ more with 3 fF on every output than
  with none. C V^2 of the one output that rises is 4.320 fJ (design review of
  the plan, finding R2), 4.8% less, and the check holds the two within 10%.
- The bench's energy over the sequence of 2-4LP, 326.9 fJ, lies 7.7% below the
  sum of its VDD energy (90.7 fJ) and VDD times the charge that entered its
  inputs (263.7 fJ). The input buffers draw their own short-circuit energy,
  which the sum leaves out and the difference of the two benches holds in
  part. The check holds them within 15%.
- The DC leakage of the 20T at A = 0, B = 1 is 349.560 pA, and the sum of the
  currents that ngspice gives for its devices is 349.606 pA, 0.013% apart. The
  seven off channels carry 185.2 pA of it, gate tunnelling in every device
  163.9 pA and the junctions 0.4 pA. The check holds them within 2%.
- The DC leakage of the NOR2 postdecoder at A = B = 0 is 62.469 pA. Its two
  off nMOS carry 15.42 pA each, gate tunnelling 31.62 pA and the junctions
  0.005 pA, 62.466 pA in all and 0.004% apart (``.ci/run`` of commit 32c4cf9).
  The two off channels alone give half the leakage, so the hand sum counts the
  gates too.

A unit test holds the product of power and delay to the PDP figure.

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
below come from one ``.ci/run`` of commit 48a0560 on a clean clone with an
empty HOME and a read-only copy of the shared folder beside it, pinned to two
cores with ``taskset -c 0,1`` on an 8-core machine. The whole run took 18
minutes and passed.

.. list-table::
   :header-rows: 1

   * - Stage in the plan
     - Budget
     - Stages of ``.ci/run``
     - Measured
   * - Install, unit tests, counts, margins, hand checks
     - 3 min
     - install, validate, unit-tests, extract-count, edge-margins,
       hand-checks
     - 1 min 23 s
   * - Build and extract the cells, tiles, columns and kit-cell blocks
     - 2 min
     - build without the Liberty
     - 12 s
   * - Liberty of 12 slices at 2 corners
     - 14 min
     - the Liberty within build, all 12 slices
     - 8 min 37 s
   * - ``signoff run`` on asdec.toml and periphery.toml
     - 5 min
     - signoff-asdec, signoff-periphery
     - 2 min 27 s
   * - ``signoff run signoff/arrays.toml``
     - 12 min
     - signoff-arrays, column-check
     - 5 min 10 s
   * - Die build and ``signoff run signoff/die.toml``
     - 20 min
     - not built
     -

The Liberty line is the sum of what ``asdec.characterise`` printed for the four
files, 191 s and 208 s for the central slices at typ and slow and 67 s and
51 s for the other six. Each file's pool ran two ngspice processes at once, as
wide as the two cores the run was pinned to. In the pinned run of commit
3a0d63e, which had the postdecoders alone in the periphery files, a sampler
that counted the run's ngspice processes every 5 s found two at every sample
of the Liberty stage but the last few of each file, where fewer jobs than
cores were left. All twelve slices take 62% of the budget. The pinned run of
commit 038d5fe took 13 min 3 s for the six central slices and the
postdecoders, because its pool subtracted the machine's load average from the
cores and so ran one job at a time (design review W2). The arrays line holds
the columns' 256-transition benches at two corners, the tiles, the pair tile
and the kit-cell blocks.

Pinning to two cores limits the processes to two cores but not to a 2-core
machine's memory or disk. We did not look at how many workers ``signoff``
starts under the pinning.
