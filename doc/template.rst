Slice template
==============

Every Asdec slice is built from rows that match the kit's CoreSite rows of
sg13g2_stdcell in rails, wells and implants. Each row carries one decoded
output. Slices therefore stack into columns of as many outputs as a decoder
needs, and a kit cell can sit beside a slice in the same row and share its
rails and wells.

Magic's generators draw the transistors, and klayout.db places and wires them
on the template below. The template's rails, NWell, pSD and tap strips have the
same numbers as those of the kit's sg13g2_inv_1 layout.

Template numbers
----------------

The numbers live once, in ``asdec.template``. An offset "above VSS" is
measured from a row's VSS line towards its VDD line, so it holds in a mirrored
row as well.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Quantity
     - Value
     - Notes
   * - Row pitch
     - 3.78 um
     - The CoreSite height
   * - Grid
     - 0.48 um
     - The CoreSite width. Widths, tap contacts and pin tracks sit on it.
   * - Slice height
     - n x pitch
     - n rows, one output each
   * - Slice width
     - A whole number of grid steps
     - ``width_ok`` refuses any other width
   * - Row orientation
     - Row 0 has VSS at the bottom
     - Each next row is mirrored in y, so odd rows have VSS on top
   * - Metal1 rails
     - 0.44 um
     - Centred on each row edge, across the full width
   * - NWell
     - From 1.75 um above VSS to 0.39 um past VDD
     - 0.24 um past each side
   * - pSD band
     - 1.76 um to 3.60 um above VSS
     - Over the pMOS, 0.07 um past each side
   * - Tap pSD
     - 0.18 um either side of the VSS line
     - Over the ptap, 0.07 um past each side
   * - Tap strips
     - 0.30 um high on each rail
     - ptap on VSS, ntap on VDD, a contact at every grid step
   * - Pin width
     - 0.20 um
     - Metal2, inputs and outputs
   * - Input pins
     - Vertical Metal2 at x = 0.24 um + k grid steps
     - Track k of 1 or more
   * - Output pins
     - Horizontal Metal2 at the middle of the row
     - From the output's vias to the right edge
   * - Left margin
     - One grid step
     - No Metal2 there
   * - Edge margins
     - Half the layer's spacing rule
     - See the table below
   * - nMOS band
     - 0.56 um above VSS
     - Bottom of the nMOS active
   * - pMOS band
     - 3.20 um above VSS
     - Top of the pMOS active
   * - Devices
     - Wn 0.74 um, Wp 1.12 um, L 0.13 um
     - The kit's X1 widths

Edge margins
------------

Only the rails, the tap strips, NWell and the implants are shared across a
slice's edge. Every other drawn shape keeps at least half its layer's spacing
rule from each edge, so that any two slices, and a slice and a kit cell, can
sit side by side without a spacing fault between them. The output pins are the
one exception, because they reach the right edge by design. The rules are named
as in the SG13G2 layout rules.

.. list-table::
   :header-rows: 1

   * - Layer
     - Rule
     - Spacing
     - Margin from each edge
   * - Activ
     - Act.b
     - 0.21 um
     - 0.105 um
   * - GatPoly
     - Gat.b
     - 0.18 um
     - 0.09 um
   * - Cont
     - Cnt.b
     - 0.18 um
     - 0.09 um
   * - Metal1
     - M1.b
     - 0.18 um
     - 0.09 um
   * - Via1
     - V1.b
     - 0.22 um
     - 0.11 um
   * - Metal2
     - Mn.b
     - 0.21 um
     - 0.105 um, and no Metal2 in the left margin

``make margins`` measures every slice against this table with
``asdec.margins`` and fails on a shortfall. The least margins it found are in
the Results note.

Rows inside a slice
-------------------

A slice is as narrow as its widest row allows. Devices lie under the Metal2
tracks, and each row ends at the right in the gate that drives its output.

- The input and inverted-input tracks are vertical Metal2 over the devices.
  Each track spans only the rows it serves. Two tracks that share rows sit two
  grid steps or more apart, and adjacent tracks only where one of them ends in
  the row where the other begins. Only the input tracks are pins. The others
  are obstructions in the LEF.
- The output's nMOS and pMOS strips climb on Metal2 right of the last track and
  leave at the right edge on the output pin.
- A net leaves its track through a via onto a gate pad under the track, onto a
  strip that lies under the track, or onto one of two Metal1 lanes in the
  channel between the nMOS and pMOS bands. Lane L runs at the nMOS gate pads
  and lane U at the pMOS gate pads, 0.03 um higher where it carries a wire, so
  that a lane-L via pad and a lane-U wire keep the Metal1 space.
- Where a propagate net enters a strip that does not lie under its track, it
  runs on Metal1 at the strip's level.
- Gate contacts are drawn by us, not by Magic's generator, so that a pad can
  sit beside its gate on a short poly tie. Magic's source, drain and gate via
  options are off, and the devices bring no Metal2.
- Two devices that share a diffusion contact sit at a gate pitch of 0.51 um,
  the kit's own.

Placement
---------

A slice's bottom rail carries the same supply as the top rail of the slice
below it. That rail rule is the whole condition for stacking.

- A slice of an even number of rows has VSS at both edges in either
  orientation, so copies of it stack mirrored or unflipped.
- A one-row slice goes unflipped above an even-height slice and mirrored below
  one, and copies of a one-row slice stack mirrored.
- Side by side, both slices are unflipped. An output ends at the right edge,
  where the neighbour's left margin holds no Metal2, so it cannot touch the
  neighbour's input tracks.

The other placements are illegal. A slice flipped in x beside itself puts two
outputs together at the shared edge at the same height and shorts them, and a
stack against the rail rule puts a VDD rail on a VSS rail. The LEF abstracts
declare ``SYMMETRY X``, which allows the mirror in y and no other flip.

In a routed block the kit's rows alternate, and each unflipped row has VSS at
its bottom. A one-row slice takes a row as a kit cell does, unflipped on an
unflipped row and mirrored on the next. A four-row slice spans four rows and
goes only where its bottom rail is VSS, that is with its bottom edge on an
unflipped row, in either orientation.

The abutment tiles in ``signoff/arrays.toml`` check the legal placements.

- Each slice has three tiles of its own. Two copies stacked mirrored, two
  copies side by side, and the slice with an sg13g2_inv_1 beside every row on
  both sides, mirrored in the odd rows as a placer would.
- One pair tile, asdec_tile_pairs, places every ordered pair of different
  slices side by side in one row, each pair meeting once, with an sg13g2_inv_1
  beside the end slices' rows at both ends. Right of the row, each ordered
  pair of slices of equal width stands as a stack of two by the rail rule. The
  order is computed by ``asdec.tiles``, and the tile grows as slices are added.
- The stacks are pairs rather than one column in pair order, because such a
  column can put a one-row slice between two even-height slices, where neither
  orientation keeps the rail rule.

Abstracts
---------

``asdec.lef`` writes each slice's LEF from its GDS and from the netlist that
``signoff extract`` writes for it.

- A pin is every Metal2 shape of its net, joined through Metal1 and Via1, so
  that a router can land a via anywhere on an output's strips and not only at
  the edge. Metal1 is an obstruction apart from the rails.
- Every input pin carries ANTENNAGATEAREA, W times L of every gate its net
  reaches, and ANTENNADIFFAREA where it also reaches diffusion, as a propagate
  input does.
- Every output pin carries ANTENNADIFFAREA, the ad and as of every drain and
  source on its net.

Kit-cell equivalents
--------------------

The kit-cell equivalents are compared with our slices after extraction on both
sides, so they sit on the same template. Each one is a klayout.db block of kit
cell instances with our own wiring, never a copy of a kit cell.

- The kit cells stand in the slice rows, one decoded output per row, mirrored
  in the odd rows as a placer puts them. The 2-4 blocks hold an sg13g2_nor2_1
  or sg13g2_nand2_1 in each row and the two sg13g2_inv_1 in the rows where the
  20T slice of the same form has its inverters.
- A and B arrive on the same Metal2 tracks as in the slice they are compared
  with, and the inverted inputs run on Metal2 tracks too. Vias drop from the
  tracks onto the kit cells' Metal1 pins, or onto a short Metal1 pad beside a
  pin where a track covers a pin of another net.
- Each output leaves on Metal2 at the right edge at the middle of its row, as a
  slice's output does.
- A kit gate's input pins lie just below the row's middle, so an output can
  drop to its pin only right of the gate's right-hand input via. Each row
  therefore ends in an sg13g2_fill_1, and fill cells close every other gap, so
  that every row's rails, wells and taps run the block's full width.
- With the left margin that makes the 2-4 blocks 4.32 um wide, as wide as the
  20T slices, so that area and wiring load compare at the same pitch.

The postdecoder blocks hold one kit gate in one row, with our A and B pins on
tracks 1 and 2 over the postdecoder slices' span.

- kit_nor2 is an sg13g2_nor2_1 and an sg13g2_fill_1, 2.40 um wide like
  asdec_postdec_nor2. The A via sits on the left margin's limit, because the
  gate's output Metal1 lies 0.19 um right of its A pin.
- kit_nand2 is an sg13g2_nand2_1 between two sg13g2_fill_1, 2.88 um wide. The
  nand2_1's output pin lies between its inputs, and at 2.40 um no placement of
  the cell, plain or mirrored at x = 0 or 0.48, lets both tracks reach their
  pins and the output reach the right edge within the rules. B crosses the
  output pin on Metal2 to the kit's A pin.
- In both blocks our A drives the kit input whose series device sits at the
  supply, where our slices put B. The kit cells have that input's pin on the
  left, under both tracks. Each input's delay therefore compares crosswise
  with the slice, and the states 01 and 10 trade leakage.

The multiplexer and driver blocks each hold one kit cell, which fills its
block's 4.80 um.

- kit_mux2 is an sg13g2_mux2_1 with S, A0 and A1 on the mux slice's tracks 1,
  3 and 6 over the slice's spans. Each input's via sits on its kit pin at the
  side nearer its track, and Y leaves the kit's X pin on its right and drops
  to the row's middle at x = 4.485 um.
- kit_ebufn2 is an sg13g2_ebufn_2 whose TE_B is the block's own pin, on the
  track where the driver slice has OE, with A on A's track. The kit's TE_B pin
  lies left of its A pin, so TE_B crosses over A's track on a Metal2 bus at
  the top of the row and A dips under TE_B's via. Z leaves the bottom of its
  Metal1 and runs under both tracks to its drop at x = 4.22 um. The block is
  enabled by TE_B low, and the bench drives TE_B with OE's complement.

kit_demux2 stands for both demultiplexers. It is two rows and 4.32 um wide,
with Y0 in row 0 and Y1 in the mirrored row 1.

- Row 0 holds an sg13g2_fill_1, the sg13g2_inv_1 of S and the sg13g2_and2_1 of
  Y0. Row 1 holds the sg13g2_and2_1 of Y1 a site from the left edge, with fill
  cells after it.
- S and A arrive on the pass-transistor demultiplexer's tracks 1 and 3 over
  both rows, one grid step left of the CMOS slice's A track.
- SN runs on our Metal1 from the foot of the inverter's output to the A pin of
  Y0's gate beside it, and never reaches Metal2.
- Our A drives each gate's B input, whose series nMOS sits at VSS, as A's does
  in asdec_demux2_cmos.
- The inverter and the and2_1 fill 3.84 um. With the inverter at the left
  edge, a via on its input pin would put Metal2 in the left margin or our
  Metal1 within 0.17 um of the inverter's output, so the block is one site
  wider.
- Each output leaves its gate's X pin on the right and drops to the row's
  middle, at x = 4.09 um in row 0 and 2.65 um in row 1.

Joined supplies
---------------

A four-row slice has two VDD rails and three VSS rails, and no metal in the
slice joins the rails of one supply. The level above joins them, as the power
grid joins the rails of a row of kit cells. ``signoff/asdec.toml`` says so with
``joined = ["VDD", "VSS"]``, and ``signoff/arrays.toml`` does the same for the
tiles.

The outer VSS rails are centred on the slice's top and bottom edges, so half of
each lies over the neighbour in a stack.

Slices
------

The sizes and pin tables below are those of the LEF abstracts that
``asdec.lef`` writes from the slices' GDS and Verilog models. Spans are in um
from the slice's lower left corner. ``make pictures`` draws each slice as a PNG
in ``build/pictures``, and the Cells note gives each slice's devices.

.. list-table::
   :header-rows: 1

   * - Cell
     - Logic
     - Width x height
   * - asdec_dec2to4_cmos
     - Two inverters and four static NOR2 gates (20 transistors)
     - 4.320 x 15.120 um
   * - asdec_dec2to4_cmos_inv
     - Two inverters and four static NAND2 gates (20 transistors)
     - 4.320 x 15.120 um
   * - asdec_dec2to4_lp
     - DVL gates for D0 and D2, TGL gates for D1 and D3 (14 transistors)
     - 3.840 x 15.120 um
   * - asdec_dec2to4_hp
     - 2-4LP with a static NOR2 for D0 (15 transistors)
     - 3.840 x 15.120 um
   * - asdec_dec2to4_lpi
     - TGL gates for I0 and I2, DVL gates for I1 and I3 (14 transistors)
     - 3.840 x 15.120 um
   * - asdec_dec2to4_hpi
     - 2-4LPI with a static NAND2 for I3 (15 transistors)
     - 3.840 x 15.120 um
   * - asdec_postdec_nor2
     - One static NOR2 (4 transistors)
     - 2.400 x 3.780 um
   * - asdec_postdec_nand2
     - One static NAND2 (4 transistors)
     - 2.400 x 3.780 um
   * - asdec_mux2_tg
     - An inverter of S and two transmission gates (6 transistors)
     - 3.360 x 3.780 um
   * - asdec_linedrv_tri
     - An inverter of OE, a NAND2, a NOR2 and a two-finger output stage
       (12 transistors)
     - 5.280 x 3.780 um
   * - asdec_demux2_pt
     - An inverter of S, two nMOS pass devices and two nMOS pull-downs
       (6 transistors)
     - 2.880 x 7.560 um
   * - asdec_demux2_cmos
     - An inverter of S and two AND2 gates (14 transistors)
     - 3.360 x 7.560 um

The outputs, VDD and VSS are the same in all six 2-4 slices apart from the output
pins' left ends. The inverting slices name their outputs I0 to I3. Each output
pin also holds the Metal2 risers from its row's output strips, 2.0 um tall
about the row's middle, as the Abstracts section says. The table gives the
strip that reaches the right edge.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 30 36

   * - Pin
     - Direction
     - Layer
     - Where
     - y span
   * - D0 to D3
     - output
     - Metal2
     - rows 0 to 3, from the left end below to the right edge
     - 1.790 to 1.990, 5.570 to 5.770, 9.350 to 9.550 and 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
     - 3.560 to 4.000 and 11.120 to 11.560
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3
     - -0.220 to 0.220, 7.340 to 7.780 and 14.900 to 15.340

The 20T slices
~~~~~~~~~~~~~~

The static gate of each row has its gates at x = 3.30 and 3.81 um, the first
input on lane L and the second on lane U. In asdec_dec2to4_cmos the inverter of
A sits in row 1 and that of B in row 2, each with its drain under its output's
track. asdec_dec2to4_cmos_inv has the same rows upside down, with NAND2 gates.
The output pins start at x = 3.455 um. Both slices use tracks 1 (AN), 2 (A),
3 (BN) and 5 (B), with these spans.

.. list-table::
   :header-rows: 1

   * - Slice
     - Track
     - Net
     - Pin
     - x span
     - y span
     - Rows
   * - asdec_dec2to4_cmos
     - 1
     - AN
     - no
     - 0.620 to 0.820
     - 4.775 to 13.745
     - 1 to 3
   * -
     - 2
     - A
     - input
     - 1.100 to 1.300
     - 1.375 to 6.185
     - 0 and 1
   * -
     - 3
     - BN
     - no
     - 1.580 to 1.780
     - 5.530 to 13.380
     - 1 to 3
   * -
     - 5
     - B
     - input
     - 2.540 to 2.740
     - 1.740 to 9.590
     - 0 to 2
   * - asdec_dec2to4_cmos_inv
     - 1
     - AN
     - no
     - 0.620 to 0.820
     - 1.375 to 10.345
     - 0 to 2
   * -
     - 2
     - A
     - input
     - 1.100 to 1.300
     - 8.935 to 13.745
     - 2 and 3
   * -
     - 3
     - BN
     - no
     - 1.580 to 1.780
     - 1.740 to 9.590
     - 0 to 2
   * -
     - 5
     - B
     - input
     - 2.540 to 2.740
     - 5.530 to 13.380
     - 1 to 3

The mixed-logic slices
~~~~~~~~~~~~~~~~~~~~~~

Every row of the four mixed-logic slices ends in the same five columns. From
x = 2.565 um they are the propagate strip, a gate, the output strip, a second
gate and a supply strip, at the 0.51 um pitch. The propagate strip lies 0.075 um
left of the B track, which feeds it directly in the TGL rows. The output vias
sit 0.095 um right of the output strips, away from the B track, and the output
pins start at x = 3.070 um.

- The OR gates of 2-4LPI and 2-4HPI use the columns of the AND gates of 2-4LP,
  with pMOS pull-ups where 2-4LP has nMOS pull-downs. Their transmission gates
  join the pull-up to the nMOS side in a poly jog along the bottom of the
  channel, where 2-4LP joins the pull-down to the pMOS side along the top.
- The static NOR2 of 2-4HP and NAND2 of 2-4HPI use the same columns, B on the
  first gate and A on the second.
- The one inverter has its gate at x = 1.425 um and its drain under the AN
  track. It sits in the row whose gate takes AN on a strip or pad nearby, in
  row 0 of 2-4LP, row 1 of 2-4HP, row 3 of 2-4LPI and row 0 of 2-4HPI. In the
  HP forms no row outside the AN track's three rows needs AN.

All four use tracks 1 (A), 3 (AN) and 5 (B). A and B are input pins, and AN is
an obstruction.

.. list-table::
   :header-rows: 1

   * - Slice
     - A
     - AN
     - B
   * - asdec_dec2to4_lp
     - 1.740 to 13.745, rows 0 to 3
     - 0.785 to 13.380, rows 0 to 3
     - 1.375 to 14.335, rows 0 to 3
   * - asdec_dec2to4_hp
     - 1.740 to 13.745, rows 0 to 3
     - 4.775 to 13.380, rows 1 to 3
     - 1.375 to 14.335, rows 0 to 3
   * - asdec_dec2to4_lpi
     - 1.740 to 13.380, rows 0 to 3
     - 1.375 to 14.335, rows 0 to 3
     - 0.785 to 13.745, rows 0 to 3
   * - asdec_dec2to4_hpi
     - 1.740 to 13.380, rows 0 to 3
     - 0.785 to 9.590, rows 0 to 2
     - 0.785 to 13.745, rows 0 to 3

The tracks' x spans are 0.620 to 0.820 for A, 1.580 to 1.780 for AN and 2.540
to 2.740 for B.

The postdecoder slices
~~~~~~~~~~~~~~~~~~~~~~

Both postdecoder slices put A on track 1 and B on track 2, and each input pin
runs most of the row's height. The Cells note gives their pin table and where
the gate sits.

The multiplexer slice
~~~~~~~~~~~~~~~~~~~~~

asdec_mux2_tg is 3.36 um wide. The inverter of S stands at the left with its
SN strip at the outside, and the two transmission gates follow. Each gate line
holds the nMOS of one transmission gate and the pMOS of the other, so the two
lines carry crossed nets.

- S reaches its three gates on poly, along the top of the channel from the
  inverter's gate and down a step between the two gate lines. SN runs on
  Metal1 along lane U, so it needs no Metal2 track.
- The two gate lines stand 0.885 um apart instead of at the 0.51 um pitch.
  The S step needs 0.79 um for the poly space to the SN pads, and the
  contacts of the two devices over the shared Y diffusion need 0.85 um for
  the contact space. Activ and Metal1 are filled over that diffusion.
- The output vias sit on x = 2.16 um, a grid step right of A0's track, and the
  output pin crosses A1's column to the right edge. A1's strips therefore join
  on Metal1 through the channel, and its pin stops a Metal2 space below the
  output pin.
- At 2.88 um the row would hold the inverter, the Activ space and the
  transmission gates only with the gate lines 0.84 um apart, under the 0.85 um
  that the contacts need.

.. list-table::
   :header-rows: 1

   * - Track
     - Net
     - x span
     - y span
   * - 1
     - S
     - 0.620 to 0.820
     - 0.400 to 3.380
   * - 3
     - A0
     - 1.580 to 1.780
     - 0.400 to 3.380
   * - 6
     - A1
     - 3.020 to 3.220
     - 0.400 to 1.580

The driver slice
~~~~~~~~~~~~~~~~

asdec_linedrv_tri is 5.28 um wide, one grid step wider than sg13g2_ebufn_2, in
seven gate columns on two diffusion runs. The left run is the inverter of OE
and the NAND2 of A and OE, which drives PG. The right run is the NOR2 of A and
OEN, which drives NG, and the output stage, each finger drawn as a device of
its own with the nMOS and pMOS fingers in shared columns but on separate gates.

- PG has one nMOS diffusion and NG one pMOS diffusion, so no order of the
  columns makes a single run, and the NAND2 in the left run drives the output
  pMOS from the far end. PG runs on a Metal2 bus above the pMOS band and OEN
  on one below the nMOS band, and each rises on track 8 or 7 to its pad.
- OE reaches its two gates over a poly bar under its track, and A reaches its
  two over a poly bar across the gap between the runs.
- A riser's via on lane U stands under another net's pMOS strip, so the two
  riser vias sit 0.02 um lower than the decoders' lane-U vias, and NG's
  lane-L wire below them runs 0.03 um lower than lane L.
- The internal tracks OEN and PG sit one grid step from the pins OE and A,
  against the two steps that the decoders keep between tracks that share rows.
  The largest coupling between the four track nets is 0.498 fF, between A and
  PG, in the netlist of ``signoff extract``.
- At 4.80 um the left run's end strip would fall in the left margin, where
  OEN cannot reach Metal2. We worked the other column orders on paper only,
  and none closed its channel wiring.

.. list-table::
   :header-rows: 1

   * - Track
     - Net
     - Pin
     - x span
     - y span
   * - 1
     - OEN
     - no
     - 0.620 to 0.820
     - 0.300 to 2.785, from its bus
   * - 2
     - OE
     - input
     - 1.100 to 1.300
     - 1.285 to 3.070
   * - 3
     - PG
     - no
     - 1.580 to 1.780
     - 0.785 to 3.480, to its bus
   * - 4
     - A
     - input
     - 2.060 to 2.260
     - 1.285 to 3.070

Z's vias sit at x = 4.565 um, and its pin runs from there to the right edge.

The demultiplexer slices
~~~~~~~~~~~~~~~~~~~~~~~~

Both demultiplexers hold Y0 in row 0 and Y1 in the mirrored row 1, so they
have VSS at both edges and place as the four-row slices do. S takes track 1 in
both and the inverter of S stands in row 0 at the multiplexer's place, with
its S pad under the S track. The input pins run over both rows from 0.400 to
7.160 um.

- In asdec_demux2_pt each row is one diffusion run of the A strip, the pass
  gate, the output, the pull-down's gate and VSS, from x = 1.605 um at the
  0.255 um strip pitch. S gates take lane L and SN gates lane U. SN has
  track 5 of its own and reaches Metal1 in the empty pMOS band of each row,
  between the two output pins. Three track nets over both rows, two grid steps
  apart, need tracks 1, 3 and 5, so 2.88 um is the least width. A is on
  track 3.
- In asdec_demux2_cmos each row is one run of the NAND2's pMOS strip and VDD,
  the gate of S or SN, the gate of A, the shared supply, the inverter's gate
  and the output, from x = 1.335 um. The NAND2's output joins its strips on
  Metal2 between the S and A tracks and reaches the inverter along lane U. No
  order puts the inverter of S, the NAND2 and the output inverter in one run
  at 2.88 um, and at 3.36 um A cannot use track 3, so A is on track 4.

The largest coupling between the track nets is between S and SN, 0.551 fF in
the pass-transistor slice and 0.246 fF in the CMOS slice, in the netlists of
``signoff extract``.

Columns
-------

The three 4-16 columns are klayout.db assemblies of slices, written by
``asdec.columns`` on the plan's floorplan. They are 60.48 um tall, sixteen
rows.

.. list-table::
   :header-rows: 1

   * - Column
     - Predecoders
     - Transistors
     - Width (um)
   * - asdec_dec4to16_lp
     - two asdec_dec2to4_lpi
     - 92
     - 10.08
   * - asdec_dec4to16_hp
     - two asdec_dec2to4_hpi
     - 94
     - 10.08
   * - asdec_dec4to16_cmos
     - two asdec_dec2to4_cmos_inv
     - 104
     - 10.56

- Sixteen asdec_postdec_nor2 slices stand at the right, the one in row k
  giving Dk, each mirrored against the one below.
- The two predecoders stand at x = 0, the one of A and B in rows 0 to 3 and
  the one of C and D in rows 4 to 7. Rows 8 to 15 left of the postdecoders
  hold nothing.
- Between them, eight Metal2 lines on the pin tracks carry the predecoded
  lines, each over the rows it serves. The lines AB0 to AB3 of the first
  predecoder feed the postdecoders' A pins and CD0 to CD3 of the second their
  B pins, so that Dk = NOR(ABi, CDj) for k = 4i + j.
- Each predecoder output reaches its line on Metal3 at its row's middle. Each
  postdecoder input is a Metal3 jumper from its line, 0.96 um below the row's
  middle for A and as far above it for B.
- ``asdec.columns`` tried every order of the eight lines and keeps the one
  whose longest run of two lines side by side is shortest, 34.02 um, with the
  A pins beside the last line counted.
- A, B, C and D are Metal2 pins at the bottom edge. A and B extend the first
  predecoder's pins down, and C and D rise on Metal3 past it to the second
  predecoder's pins.
- Metal1 across the channel joins the rails of row lines 0 to 8.
