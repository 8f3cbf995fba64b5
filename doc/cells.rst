Cells
=====

Asdec has six 2-4 line-decoder slices, two postdecoder slices, a multiplexer,
a line driver and two demultiplexers. Four of the 2-4 slices are the
mixed-logic decoders of "Design of Low-Power High-Performance 2-4 and 4-16
Mixed-Logic Line Decoders" (Balobas and Konofaos), whose TGL and DVL gates are
described in Section II and whose decoders are described in Section III. The
other two are the static 20T decoders they are compared with. All twelve sit
on the row template of the Slice template note.

What the six share
------------------

- Four rows of 3.78 um, one output per row. Output k sits in row k and is
  selected for k = 2A + B, with A the more significant input.
- The non-inverting slices give D0 = A'B', D1 = A'B, D2 = AB' and D3 = AB.
  The inverting slices give the complements I0 = A + B, I1 = A + B',
  I2 = A' + B and I3 = A' + B'.
- A and B arrive on vertical Metal2 tracks. The inverted inputs AN and BN run
  on Metal2 tracks too, and the LEF lists those as obstructions.
- Each output leaves on a horizontal Metal2 pin at the middle of its row and
  ends at the right edge. The pin also holds the Metal2 risers from the
  output's strips, and the pin tables give the horizontal strip alone.
- Every device has the kit's X1 size, Wn 0.74 um, Wp 1.12 um and L 0.13 um.
  The nMOS bodies are on VSS and the pMOS bodies on VDD.
- VDD is on two Metal1 rails, at y = 3.560 to 4.000 um and 11.120 to
  11.560 um. VSS is on three, at y = -0.220 to 0.220 um, 7.340 to 7.780 um
  and 14.900 to 15.340 um. Both run across the full width, and the level above
  joins the rails of each supply.

In the device tables S0 to S3 are the series nodes of the static gates. The
pin directions of A, B and the outputs are those of the Verilog models. The
models have no supply ports, so VDD and VSS take their directions from the
LEF. Spans are in um from the slice's lower left corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Circuit
     - Transistors (N/P)
     - Width x height
   * - asdec_dec2to4_cmos
     - Two inverters, four static NOR2
     - 20 (10/10)
     - 4.320 x 15.120 um
   * - asdec_dec2to4_cmos_inv
     - Two inverters, four static NAND2
     - 20 (10/10)
     - 4.320 x 15.120 um
   * - asdec_dec2to4_lp
     - 2-4LP, DVL for D0 and D2, TGL for D1 and D3
     - 14 (9/5)
     - 3.840 x 15.120 um
   * - asdec_dec2to4_hp
     - 2-4HP, static NOR2 for D0, otherwise as 2-4LP
     - 15 (9/6)
     - 3.840 x 15.120 um
   * - asdec_dec2to4_lpi
     - 2-4LPI, TGL for I0 and I2, DVL for I1 and I3
     - 14 (5/9)
     - 3.840 x 15.120 um
   * - asdec_dec2to4_hpi
     - 2-4HPI, static NAND2 for I3, otherwise as 2-4LPI
     - 15 (6/9)
     - 3.840 x 15.120 um

Gate styles
-----------

The mixed-logic slices have one inverter, A to AN, so the signals inside are
A, AN and B. Each output is driven by one of three gate styles.

- A DVL gate passes its propagate signal through a device gated by its control
  signal. A second device, gated by the control signal, ties the output to the
  rail while the pass device is off. A third, gated by the complement of the
  propagate signal, restores the weak level that the pass device gives. In the
  decoders B is the control signal and A or AN propagates.
- A TGL gate passes B through a transmission gate whose devices are gated by A
  and AN. One device between the output and the rail turns on when the
  transmission gate turns off.
- The high-performance slices drive one output with a static gate of A and B
  instead, NOR2 for D0 and NAND2 for I3.

The non-inverting slices pass the propagate signal of a DVL gate through a
pMOS and pull their outputs down with nMOS. The inverting slices are the duals,
with an nMOS pass device and pMOS pull-ups.

asdec_dec2to4_cmos
------------------

The conventional 20T decoder. Two inverters make AN and BN, and each output
is a static NOR2 of the complements of its minterm's literals.

- D0 = NOR(A, B) = A'B'
- D1 = NOR(A, BN) = A'B
- D2 = NOR(AN, B) = AB'
- D3 = NOR(AN, BN) = AB

In every NOR2 the pMOS of A or AN sits at VDD and the pMOS of B or BN at the
output. The inverter of A sits in row 1 and the inverter of B in row 2, left
of the rows' NOR2 gates. AN and BN run on tracks 1 and 3 over rows 1 to 3. The
output pins start at x = 3.455 um.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - AN
     - A
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - AN
     - A
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - BN
     - B
     - VSS
     - VSS
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - BN
     - B
     - VDD
     - VDD
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D0
     - A
     - VSS
     - VSS
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D0
     - B
     - VSS
     - VSS
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - S0
     - A
     - VDD
     - VDD
   * - XP3
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D0
     - B
     - S0
     - VDD
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D1
     - A
     - VSS
     - VSS
   * - XN5
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D1
     - BN
     - VSS
     - VSS
   * - XP4
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - S1
     - A
     - VDD
     - VDD
   * - XP5
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D1
     - BN
     - S1
     - VDD
   * - XN6
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D2
     - AN
     - VSS
     - VSS
   * - XN7
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D2
     - B
     - VSS
     - VSS
   * - XP6
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - S2
     - AN
     - VDD
     - VDD
   * - XP7
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D2
     - B
     - S2
     - VDD
   * - XN8
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D3
     - AN
     - VSS
     - VSS
   * - XN9
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D3
     - BN
     - VSS
     - VSS
   * - XP8
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - S3
     - AN
     - VDD
     - VDD
   * - XP9
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D3
     - BN
     - S3
     - VDD

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - Pin
     - Direction
     - Layer
     - Where
   * - A
     - input
     - Metal2
     - track 2, x 1.100 to 1.300, over rows 0 and 1
   * - B
     - input
     - Metal2
     - track 5, x 2.540 to 2.740, over rows 0 to 2
   * - D0
     - output
     - Metal2
     - row 0, y 1.790 to 1.990
   * - D1
     - output
     - Metal2
     - row 1, y 5.570 to 5.770
   * - D2
     - output
     - Metal2
     - row 2, y 9.350 to 9.550
   * - D3
     - output
     - Metal2
     - row 3, y 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3

``make pictures`` draws the slice as ``build/pictures/asdec_dec2to4_cmos.png``.

asdec_dec2to4_cmos_inv
----------------------

The inverting 20T decoder, which the paper compares 2-4LPI and 2-4HPI with. Two
inverters make AN and BN, and each output is a static NAND2.

- I0 = NAND(AN, BN) = A + B
- I1 = NAND(AN, B) = A + B'
- I2 = NAND(A, BN) = A' + B
- I3 = NAND(A, B) = A' + B'

In every NAND2 the nMOS of A or AN sits at VSS and the nMOS of B or BN at the
output. The inverters trade rows against asdec_dec2to4_cmos, so the inverter
of B sits in row 1 and the inverter of A in row 2.
AN and BN run on tracks 1 and 3 over rows 0 to 2. The output pins start at
x = 3.455 um.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - AN
     - A
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - AN
     - A
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - BN
     - B
     - VSS
     - VSS
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - BN
     - B
     - VDD
     - VDD
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S0
     - AN
     - VSS
     - VSS
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I0
     - BN
     - S0
     - VSS
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I0
     - AN
     - VDD
     - VDD
   * - XP3
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I0
     - BN
     - VDD
     - VDD
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S1
     - AN
     - VSS
     - VSS
   * - XN5
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I1
     - B
     - S1
     - VSS
   * - XP4
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I1
     - AN
     - VDD
     - VDD
   * - XP5
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I1
     - B
     - VDD
     - VDD
   * - XN6
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S2
     - A
     - VSS
     - VSS
   * - XN7
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I2
     - BN
     - S2
     - VSS
   * - XP6
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I2
     - A
     - VDD
     - VDD
   * - XP7
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I2
     - BN
     - VDD
     - VDD
   * - XN8
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S3
     - A
     - VSS
     - VSS
   * - XN9
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I3
     - B
     - S3
     - VSS
   * - XP8
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I3
     - A
     - VDD
     - VDD
   * - XP9
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I3
     - B
     - VDD
     - VDD

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - Pin
     - Direction
     - Layer
     - Where
   * - A
     - input
     - Metal2
     - track 2, x 1.100 to 1.300, over rows 2 and 3
   * - B
     - input
     - Metal2
     - track 5, x 2.540 to 2.740, over rows 1 to 3
   * - I0
     - output
     - Metal2
     - row 0, y 1.790 to 1.990
   * - I1
     - output
     - Metal2
     - row 1, y 5.570 to 5.770
   * - I2
     - output
     - Metal2
     - row 2, y 9.350 to 9.550
   * - I3
     - output
     - Metal2
     - row 3, y 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3

``make pictures`` draws the slice as ``build/pictures/asdec_dec2to4_cmos_inv.png``.

asdec_dec2to4_lp
----------------

The 14T 2-4LP. DVL gates drive D0 and D2 and TGL gates drive D1 and D3.

- D0 = A'B' is a DVL gate. A pMOS gated by B passes AN, and nMOS gated by B
  and by A pull D0 down.
- D1 = A'B is a TGL gate. A transmission gate with its nMOS gated by AN and its
  pMOS by A passes B, and an nMOS gated by A pulls D1 down.
- D2 = AB' is a DVL gate. A pMOS gated by B passes A, and nMOS gated by B and
  by AN pull D2 down.
- D3 = AB is a TGL gate. A transmission gate with its nMOS gated by A and its
  pMOS by AN passes B, and an nMOS gated by AN pulls D3 down.

The inverter sits in row 0, left of the D0 gate, and AN reaches the D0 pass
device at the pMOS level. AN runs on track 3 over all four rows. The output
pins start at x = 3.070 um.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - AN
     - A
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - AN
     - A
     - VDD
     - VDD
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D0
     - B
     - AN
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D0
     - B
     - VSS
     - VSS
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D0
     - A
     - VSS
     - VSS
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D1
     - AN
     - B
     - VSS
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D1
     - A
     - B
     - VDD
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D1
     - A
     - VSS
     - VSS
   * - XP3
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D2
     - B
     - A
     - VDD
   * - XN5
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D2
     - B
     - VSS
     - VSS
   * - XN6
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D2
     - AN
     - VSS
     - VSS
   * - XN7
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D3
     - A
     - B
     - VSS
   * - XP4
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D3
     - AN
     - B
     - VDD
   * - XN8
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D3
     - AN
     - VSS
     - VSS

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - Pin
     - Direction
     - Layer
     - Where
   * - A
     - input
     - Metal2
     - track 1, x 0.620 to 0.820, over rows 0 to 3
   * - B
     - input
     - Metal2
     - track 5, x 2.540 to 2.740, over rows 0 to 3
   * - D0
     - output
     - Metal2
     - row 0, y 1.790 to 1.990
   * - D1
     - output
     - Metal2
     - row 1, y 5.570 to 5.770
   * - D2
     - output
     - Metal2
     - row 2, y 9.350 to 9.550
   * - D3
     - output
     - Metal2
     - row 3, y 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3

``make pictures`` draws the slice as ``build/pictures/asdec_dec2to4_lp.png``.

asdec_dec2to4_hp
----------------

The 15T 2-4HP. It is 2-4LP with a static NOR2 of A and B for D0, in which the
pMOS of B sits at VDD and the pMOS of A at the output. D1, D2 and D3 are the
TGL, DVL and TGL gates of 2-4LP with the same devices and signals. The
inverter sits in row 1, left of the D1 gate, and the pMOS of D1's transmission
gate takes A from the inverter's gate pad. AN runs on track 3 over rows 1 to 3,
since the NOR2 of row 0 does not use it. The output pins start at
x = 3.070 um.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - AN
     - A
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - AN
     - A
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D0
     - B
     - VSS
     - VSS
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D0
     - A
     - VSS
     - VSS
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - S0
     - B
     - VDD
     - VDD
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D0
     - A
     - S0
     - VDD
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D1
     - AN
     - B
     - VSS
   * - XP3
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D1
     - A
     - B
     - VDD
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D1
     - A
     - VSS
     - VSS
   * - XP4
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D2
     - B
     - A
     - VDD
   * - XN5
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D2
     - B
     - VSS
     - VSS
   * - XN6
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D2
     - AN
     - VSS
     - VSS
   * - XN7
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D3
     - A
     - B
     - VSS
   * - XP5
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - D3
     - AN
     - B
     - VDD
   * - XN8
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - D3
     - AN
     - VSS
     - VSS

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - Pin
     - Direction
     - Layer
     - Where
   * - A
     - input
     - Metal2
     - track 1, x 0.620 to 0.820, over rows 0 to 3
   * - B
     - input
     - Metal2
     - track 5, x 2.540 to 2.740, over rows 0 to 3
   * - D0
     - output
     - Metal2
     - row 0, y 1.790 to 1.990
   * - D1
     - output
     - Metal2
     - row 1, y 5.570 to 5.770
   * - D2
     - output
     - Metal2
     - row 2, y 9.350 to 9.550
   * - D3
     - output
     - Metal2
     - row 3, y 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3

``make pictures`` draws the slice as ``build/pictures/asdec_dec2to4_hp.png``.

asdec_dec2to4_lpi
-----------------

The 14T 2-4LPI, the dual of 2-4LP. TGL gates drive I0 and I2 and DVL gates
drive I1 and I3.

- I0 = A + B is a TGL gate. A transmission gate with its nMOS gated by AN and
  its pMOS by A passes B, and a pMOS gated by AN pulls I0 up.
- I1 = A + B' is a DVL gate. An nMOS gated by B passes A, and pMOS gated by B
  and by AN pull I1 up.
- I2 = A' + B is a TGL gate. A transmission gate with its nMOS gated by A and
  its pMOS by AN passes B, and a pMOS gated by A pulls I2 up.
- I3 = A' + B' is a DVL gate. An nMOS gated by B passes AN, and pMOS gated by B
  and by A pull I3 up.

The inverter sits in row 3, left of the I3 gate, and AN reaches the I3 pass
device at the nMOS level. AN runs on track 3 over all four rows. The output
pins start at x = 3.070 um.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - AN
     - A
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - AN
     - A
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I0
     - AN
     - B
     - VSS
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I0
     - A
     - B
     - VDD
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I0
     - AN
     - VDD
     - VDD
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I1
     - B
     - A
     - VSS
   * - XP3
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I1
     - B
     - VDD
     - VDD
   * - XP4
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I1
     - AN
     - VDD
     - VDD
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I2
     - A
     - B
     - VSS
   * - XP5
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I2
     - AN
     - B
     - VDD
   * - XP6
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I2
     - A
     - VDD
     - VDD
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I3
     - B
     - AN
     - VSS
   * - XP7
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I3
     - B
     - VDD
     - VDD
   * - XP8
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I3
     - A
     - VDD
     - VDD

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - Pin
     - Direction
     - Layer
     - Where
   * - A
     - input
     - Metal2
     - track 1, x 0.620 to 0.820, over rows 0 to 3
   * - B
     - input
     - Metal2
     - track 5, x 2.540 to 2.740, over rows 0 to 3
   * - I0
     - output
     - Metal2
     - row 0, y 1.790 to 1.990
   * - I1
     - output
     - Metal2
     - row 1, y 5.570 to 5.770
   * - I2
     - output
     - Metal2
     - row 2, y 9.350 to 9.550
   * - I3
     - output
     - Metal2
     - row 3, y 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3

``make pictures`` draws the slice as ``build/pictures/asdec_dec2to4_lpi.png``.

asdec_dec2to4_hpi
-----------------

The 15T 2-4HPI. It is 2-4LPI with a static NAND2 of A and B for I3, in which
the nMOS of B sits at VSS and the nMOS of A at the output. I0, I1 and I2 are the
TGL, DVL and TGL gates of 2-4LPI with the same devices and signals. The
inverter sits in row 0, left of the I0 gate. AN runs on track 3 over rows 0
to 2, since the NAND2 of row 3 does not use it. The output pins start at
x = 3.070 um.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - AN
     - A
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - AN
     - A
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I0
     - AN
     - B
     - VSS
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I0
     - A
     - B
     - VDD
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I0
     - AN
     - VDD
     - VDD
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I1
     - B
     - A
     - VSS
   * - XP3
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I1
     - B
     - VDD
     - VDD
   * - XP4
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I1
     - AN
     - VDD
     - VDD
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I2
     - A
     - B
     - VSS
   * - XP5
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I2
     - AN
     - B
     - VDD
   * - XP6
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I2
     - A
     - VDD
     - VDD
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S3
     - B
     - VSS
     - VSS
   * - XN5
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - I3
     - A
     - S3
     - VSS
   * - XP7
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I3
     - B
     - VDD
     - VDD
   * - XP8
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - I3
     - A
     - VDD
     - VDD

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - Pin
     - Direction
     - Layer
     - Where
   * - A
     - input
     - Metal2
     - track 1, x 0.620 to 0.820, over rows 0 to 3
   * - B
     - input
     - Metal2
     - track 5, x 2.540 to 2.740, over rows 0 to 3
   * - I0
     - output
     - Metal2
     - row 0, y 1.790 to 1.990
   * - I1
     - output
     - Metal2
     - row 1, y 5.570 to 5.770
   * - I2
     - output
     - Metal2
     - row 2, y 9.350 to 9.550
   * - I3
     - output
     - Metal2
     - row 3, y 13.130 to 13.330
   * - VDD
     - inout, power
     - Metal1
     - rails between rows 0 and 1 and between rows 2 and 3
   * - VSS
     - inout, ground
     - Metal1
     - rails below row 0, between rows 1 and 2 and above row 3

``make pictures`` draws the slice as ``build/pictures/asdec_dec2to4_hpi.png``.

Postdecoder slices
------------------

The postdecoder slices are the 2-input gates of a 4-16 column's last stage
(same paper, Section II.B). The NOR2 forms output k = 4i + j of a column from
the inverted predecoded lines Ii and Ij. The NAND2 serves the inverting
columns of the next release. Each is one row of 3.78 um with VSS at the
bottom, so a column stacks them mirrored, VDD on VDD and VSS on VSS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Circuit
     - Transistors (N/P)
     - Width x height
   * - asdec_postdec_nor2
     - Static NOR2, Y = (A + B)'
     - 4 (2/2)
     - 2.400 x 3.780 um
   * - asdec_postdec_nand2
     - Static NAND2, Y = (AB)'
     - 4 (2/2)
     - 2.400 x 3.780 um

The gates sit at x = 1.38 and 1.89 um as in a 20T row, B on lane L to the
first gate and A on lane U to the second. The series device of B sits at the
supply. A lane-U via on the B track would lie closer than the Metal1 space to
the pMOS supply strip above it, so B takes lane L. The output pin starts at
x = 1.535 um, a Metal2 space right of the B track, and that sets the width at
five grid steps where the kit's sg13g2_nor2_1 takes four.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - x span
     - y span
   * - A
     - input
     - Metal2, track 1
     - 0.620 to 0.820
     - 0.400 to 3.380
   * - B
     - input
     - Metal2, track 2
     - 1.100 to 1.300
     - 0.400 to 3.380
   * - Y
     - output
     - Metal2
     - 1.535 to 2.400
     - 0.785 to 2.785
   * - VDD
     - inout, power
     - Metal1
     - the full width
     - 3.560 to 4.000
   * - VSS
     - inout, ground
     - Metal1
     - the full width
     - -0.220 to 0.220

The input pins run most of the row's height, so that a column's Metal3
jumpers can land on them anywhere between the rails. Y's pin is the strip at
the middle of the row and the risers from the output's nMOS and pMOS strips. S is the series node.

asdec_postdec_nor2
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y
     - A
     - VSS
     - VSS
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y
     - B
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - S
     - B
     - VDD
     - VDD
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - Y
     - A
     - S
     - VDD

asdec_postdec_nand2
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S
     - B
     - VSS
     - VSS
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y
     - A
     - S
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - Y
     - A
     - VDD
     - VDD
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - Y
     - B
     - VDD
     - VDD

Multiplexer and line driver
---------------------------

The multiplexer and the line driver are one row of 3.78 um each, with VSS at
the bottom, so they stack mirrored on each other and on the postdecoders. Both
use the kit's X1 widths, and the driver's output stage has the two fingers of
sg13g2_ebufn_2, so that each compares with its kit cell at equal device size.

.. list-table::
   :header-rows: 1

   * - Cell
     - Circuit
     - Transistors (N/P)
     - Width x height
   * - asdec_mux2_tg
     - An inverter of S and two transmission gates, Y = S ? A1 : A0
     - 6 (3/3)
     - 3.360 x 3.780 um
   * - asdec_linedrv_tri
     - An inverter of OE, a NAND2 and a NOR2 driving a two-finger output
       pMOS and nMOS, Z = A while OE is high
     - 12 (6/6)
     - 5.280 x 3.780 um

asdec_mux2_tg
~~~~~~~~~~~~~

S selects A1 and its complement SN selects A0. Each transmission gate passes
its input to Y, so Y swings fully but is not restored, and whatever drives A0
or A1 also drives Y's load. Y is a pass output and carries max_capacitance of
5 fF in Liberty (design review S2). S switches Y in both senses, rising with
A0 low and A1 high and falling with A0 high and A1 low, so Liberty gives S one
timing group for each of those two side states.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - SN
     - S
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - SN
     - S
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y
     - SN
     - A0
     - VSS
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - Y
     - S
     - A0
     - VDD
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y
     - S
     - A1
     - VSS
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - Y
     - SN
     - A1
     - VDD

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - x span
     - y span
   * - S
     - input
     - Metal2, track 1
     - 0.620 to 0.820
     - 0.400 to 3.380
   * - A0
     - input
     - Metal2, track 3
     - 1.580 to 1.780
     - 0.400 to 3.380
   * - A1
     - input
     - Metal2, track 6
     - 3.020 to 3.220
     - 0.400 to 1.580
   * - Y
     - output
     - Metal2
     - 2.060 to 3.360
     - 0.785 to 2.785
   * - VDD
     - inout, power
     - Metal1
     - the full width
     - 3.560 to 4.000
   * - VSS
     - inout, ground
     - Metal1
     - the full width
     - -0.220 to 0.220

Y's pin is the strip at the middle of the row and the riser from the output's
nMOS and pMOS strips.

asdec_linedrv_tri
~~~~~~~~~~~~~~~~~

While OE is high, OEN is low and both gates invert A, so PG and NG are both
A's complement and the output stage drives Z to A. While OE is low, PG is
high and NG low, both output devices are off and Z floats. Neither output
device is stacked, so Z's drive is that of one two-finger device. S1 and S2
are the series nodes of the NAND2 and the NOR2. Liberty gives Z
``three_state : "!OE"``, A to Z arcs while OE is high, OE's arcs as
three-state enable and disable, and a capacitance of Z measured with OE low
(design review R9).

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - OEN
     - OE
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - OEN
     - OE
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - PG
     - A
     - S1
     - VSS
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S1
     - OE
     - VSS
     - VSS
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - PG
     - A
     - VDD
     - VDD
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - PG
     - OE
     - VDD
     - VDD
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - NG
     - A
     - VSS
     - VSS
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - NG
     - OEN
     - VSS
     - VSS
   * - XP3
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - NG
     - A
     - S2
     - VDD
   * - XP4
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - S2
     - OEN
     - VDD
     - VDD
   * - XN5
     - sg13_lv_nmos
     - 1.48, two fingers
     - 0.13
     - Z
     - NG
     - VSS
     - VSS
   * - XP5
     - sg13_lv_pmos
     - 2.24, two fingers
     - 0.13
     - Z
     - PG
     - VDD
     - VDD

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - x span
     - y span
   * - OE
     - input
     - Metal2, track 2
     - 1.100 to 1.300
     - 1.285 to 3.070
   * - A
     - input
     - Metal2, track 4
     - 2.060 to 2.260
     - 1.285 to 3.070
   * - Z
     - output, three-state
     - Metal2
     - 4.465 to 5.280
     - 0.785 to 2.785
   * - VDD
     - inout, power
     - Metal1
     - the full width
     - 3.560 to 4.000
   * - VSS
     - inout, ground
     - Metal1
     - the full width
     - -0.220 to 0.220

Magic lists each finger of the output stage as a device of its own, so the
netlist of ``signoff extract`` holds 14 lines. lvs merges the fingers, and
``asdec.count`` counts lines of one model, gate, channel nets and length once,
which gives the plan's 6/6.

Demultiplexers
--------------

The two 1:2 demultiplexers are those of the pass-transistor demultiplexer
study ("Performance analysis of 1:2 demultiplexers in pass-transistor and CMOS
logic", Sections II and III). Each takes two rows of 3.78 um, Y0 in row 0 and
Y1 in the mirrored row 1, so VSS lies at both edges as in the 2-4 slices.
Y0 = A S' and Y1 = A S, so the selected output follows A and the other is
held low.

.. list-table::
   :header-rows: 1

   * - Cell
     - Circuit
     - Transistors (N/P)
     - Width x height
   * - asdec_demux2_pt
     - An inverter of S, an nMOS pass device from A and an nMOS pull-down on
       each output
     - 6 (5/1)
     - 2.880 x 7.560 um
   * - asdec_demux2_cmos
     - An inverter of S and two AND2 gates, each a NAND2 and an inverter
     - 14 (7/7)
     - 3.360 x 7.560 um

asdec_demux2_pt
~~~~~~~~~~~~~~~

The selected output is charged from A through an nMOS, so its high level is
VDD less a body-affected threshold and creeps up in subthreshold for hundreds
of nanoseconds. The pull-down of the other output is gated by the complement
of its pass device's gate, so a deselected output is driven low and never
floats. The cell is held to the specification's reduced swing, a high level of
at least 0.55 VDD and a low level within 0.1 VDD of VSS, and its Y pins carry
only a direction and a function in Liberty (design review R10). The levels are
claimed with 3 fF on each output at the end of a 2 ns step, the paper bench's
conditions. A heavier load leaves the high level lower there, and at the slow
corner a heavy load fails the margin.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - SN
     - S
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - SN
     - S
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y0
     - SN
     - A
     - VSS
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y0
     - S
     - VSS
     - VSS
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y1
     - S
     - A
     - VSS
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y1
     - SN
     - VSS
     - VSS

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - x span
     - y span
   * - S
     - input
     - Metal2, track 1
     - 0.620 to 0.820
     - 0.400 to 7.160
   * - A
     - input
     - Metal2, track 3
     - 1.580 to 1.780
     - 0.400 to 7.160
   * - Y0
     - output
     - Metal2
     - row 0, to the right edge
     - 1.790 to 1.990
   * - Y1
     - output
     - Metal2
     - row 1, to the right edge
     - 5.570 to 5.770
   * - VDD
     - inout, power
     - Metal1
     - the full width
     - 3.560 to 4.000
   * - VSS
     - inout, ground
     - Metal1
     - the full width
     - -0.220 to 0.220 and 7.340 to 7.780

SN runs on track 5 from x = 2.540 to 2.740 um between the two output pins and
is no pin.

asdec_demux2_cmos
~~~~~~~~~~~~~~~~~

Each AND2 is a NAND2 of A and S or SN and an inverter. In each NAND2 the nMOS
of A sits at VSS and that of S or SN at the NAND2's output N0 or N1, with S0
and S1 the series nodes.

.. list-table::
   :header-rows: 1

   * - Name
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - XN0
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - SN
     - S
     - VSS
     - VSS
   * - XP0
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - SN
     - S
     - VDD
     - VDD
   * - XN1
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S0
     - A
     - VSS
     - VSS
   * - XN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - N0
     - SN
     - S0
     - VSS
   * - XP1
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - N0
     - A
     - VDD
     - VDD
   * - XP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - N0
     - SN
     - VDD
     - VDD
   * - XN3
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y0
     - N0
     - VSS
     - VSS
   * - XP3
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - Y0
     - N0
     - VDD
     - VDD
   * - XN4
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - S1
     - A
     - VSS
     - VSS
   * - XN5
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - N1
     - S
     - S1
     - VSS
   * - XP4
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - N1
     - A
     - VDD
     - VDD
   * - XP5
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - N1
     - S
     - VDD
     - VDD
   * - XN6
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - Y1
     - N1
     - VSS
     - VSS
   * - XP6
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - Y1
     - N1
     - VDD
     - VDD

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - x span
     - y span
   * - S
     - input
     - Metal2, track 1
     - 0.620 to 0.820
     - 0.400 to 7.160
   * - A
     - input
     - Metal2, track 4
     - 2.060 to 2.260
     - 0.400 to 7.160
   * - Y0
     - output
     - Metal2
     - row 0, to the right edge
     - 1.790 to 1.990
   * - Y1
     - output
     - Metal2
     - row 1, to the right edge
     - 5.570 to 5.770
   * - VDD
     - inout, power
     - Metal1
     - the full width
     - 3.560 to 4.000
   * - VSS
     - inout, ground
     - Metal1
     - the full width
     - -0.220 to 0.220 and 7.340 to 7.780

S runs on the same track in both demultiplexers. A takes track 3 in the
pass-transistor slice and track 4 in the CMOS slice, because at 3.36 um the
CMOS slice's A cannot use track 3.

``make pictures`` draws every slice in ``build/pictures``.
