Slice template
==============

Every Asdec slice is built from rows that match the kit's CoreSite rows of
sg13g2_stdcell in rails, wells and implants. Each row carries one decoded
output. Slices therefore stack into columns of as many outputs as a decoder
needs, and a kit cell can sit beside a slice in the same row and share its
rails and wells.

Magic's generators draw the transistors, and klayout.db places and wires them
on the template below. We compared the template's rails, NWell, pSD and tap
strips with those of the kit's sg13g2_inv_1 layout, and they agree.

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
     - From the driving gate to the right edge
   * - Left margin
     - One grid step
     - No Metal2 there
   * - nMOS band
     - 0.56 um above VSS
     - Bottom of the nMOS active
   * - pMOS band
     - 3.20 um above VSS
     - Top of the pMOS active
   * - Devices
     - Wn 0.74 um, Wp 1.12 um, L 0.13 um
     - The kit's X1 widths

Rows inside a slice
-------------------

Every slice keeps the same floorplan.

- Vertical Metal2 tracks at the left carry the inputs down the slice and the
  inverted inputs between rows. Only the input tracks are pins. The others are
  obstructions in the LEF.
- In each row a net leaves its track on one of four Metal1 levels. Lane L
  holds the nMOS gate contacts and lane U the pMOS gate contacts. The other two
  levels run along the middle of the nMOS and pMOS source and drain strips.
- Where a level's wire crosses a track, that track does not use the same level
  in that row. We order the tracks to keep it so.
- Two devices that share a diffusion contact sit at a gate pitch of 0.51 um.
- Gate contacts face the row's middle, on top of the nMOS and below the pMOS.
  A poly bridge joins the nMOS and pMOS gates that share an x.
- Magic's source, drain and gate via options are off. The devices bring no
  Metal2, which stays free for pins and wiring.

Placement
---------

Two placements are legal.

- Stacked. Each slice is mirrored in y relative to the one below it, so the
  rails that meet carry the same supply and the rows keep alternating.
- Side by side. Both slices are unflipped. An output ends at the right edge,
  where the neighbour's left margin holds no Metal2, so it cannot touch the
  neighbour's input tracks.

The other placements are illegal. A slice flipped in x beside itself puts two
outputs together at the shared edge at the same height and shorts them.
One-row slices stacked unflipped put a VDD rail on a VSS rail. The LEF
abstracts declare ``SYMMETRY X``, which allows the mirror in y and no other
flip.

The abutment tiles in ``signoff/arrays.toml`` check exactly the legal
placements. Each tile holds two copies of one slice, stacked or side by side.
A third tile of each slice puts an sg13g2_inv_1 beside every row on both
sides, mirrored in the odd rows as a placer would, so that DRC and LVS judge
the claim that a kit cell can share a row with a slice.
The tiles so far are of the two four-row slices, whose top and bottom edges
both carry VSS, so the one-row stacking case waits for a one-row slice.

Joined supplies
---------------

A four-row slice has two VDD rails and three VSS rails, and no metal in the
slice joins the rails of one supply. A metal-only connectivity extraction of
both slices in klayout gives two VDD nets and three VSS nets. The level above
joins them, as the power grid joins the rails of a row of kit cells.
``signoff/asdec.toml`` says so with ``joined = ["VDD", "VSS"]``, and
``signoff/arrays.toml`` does the same for the tiles.

The outer VSS rails are centred on the slice's top and bottom edges, so half of
each lies over the neighbour in a stack.

Slices
------

We read the sizes and pin tables below off the LEF abstracts that
``asdec.lef`` wrote from the slices' GDS and Verilog models. Spans are in um
from the slice's lower left corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Logic
     - Width x height
   * - asdec_dec2to4_cmos
     - Two inverters and four static NOR2 gates (20 transistors)
     - 5.760 x 15.120 um
   * - asdec_dec2to4_lp
     - DVL gates for D0 and D2, TGL gates for D1 and D3 (14 transistors)
     - 5.280 x 15.120 um

asdec_dec2to4_cmos
~~~~~~~~~~~~~~~~~~

Its tracks are A, B, AN and BN, in that order from track 1.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 22 18 32

   * - Pin
     - Direction
     - Layer
     - Track or row
     - x span
     - y span
   * - A
     - input
     - Metal2
     - track 1
     - 0.620 to 0.820
     - 1.350 to 6.210
   * - B
     - input
     - Metal2
     - track 2
     - 1.100 to 1.300
     - 1.740 to 9.590
   * - D0
     - output
     - Metal2
     - row 0
     - 4.475 to 5.760
     - 1.790 to 1.990
   * - D1
     - output
     - Metal2
     - row 1
     - 4.475 to 5.760
     - 5.570 to 5.770
   * - D2
     - output
     - Metal2
     - row 2
     - 4.475 to 5.760
     - 9.350 to 9.550
   * - D3
     - output
     - Metal2
     - row 3
     - 4.475 to 5.760
     - 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
     - 0.000 to 5.760
     - 3.560 to 4.000 and 11.120 to 11.560
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3
     - 0.000 to 5.760
     - -0.220 to 0.220, 7.340 to 7.780 and 14.900 to 15.340

asdec_dec2to4_lp
~~~~~~~~~~~~~~~~

Its tracks are A, B and AN, in that order from track 1.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 22 18 32

   * - Pin
     - Direction
     - Layer
     - Track or row
     - x span
     - y span
   * - A
     - input
     - Metal2
     - track 1
     - 0.620 to 0.820
     - 1.350 to 13.770
   * - B
     - input
     - Metal2
     - track 2
     - 1.100 to 1.300
     - 1.740 to 12.625
   * - D0
     - output
     - Metal2
     - row 0
     - 3.995 to 5.280
     - 1.790 to 1.990
   * - D1
     - output
     - Metal2
     - row 1
     - 3.995 to 5.280
     - 5.570 to 5.770
   * - D2
     - output
     - Metal2
     - row 2
     - 3.995 to 5.280
     - 9.350 to 9.550
   * - D3
     - output
     - Metal2
     - row 3
     - 3.995 to 5.280
     - 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
     - 0.000 to 5.280
     - 3.560 to 4.000 and 11.120 to 11.560
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3
     - 0.000 to 5.280
     - -0.220 to 0.220, 7.340 to 7.780 and 14.900 to 15.340
