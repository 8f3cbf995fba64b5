"""The tri-state line driver in one row: Z follows A while OE is high and floats while it is low.

Seven gate columns stand in two diffusion runs. The left run is the OE inverter and the NAND2
of A and OE, which drives PG. The right run is the NOR2 of A and OEN, which drives NG, and the
two-finger output stage, whose nMOS and pMOS fingers share columns but not gates. PG has one
nMOS diffusion and NG one pMOS diffusion, so no order of the columns makes one run of them, and
the gate in the left run drives the output stage from the far end.

OEN and PG therefore run on Metal2 buses, OEN below the nMOS band and PG above the pMOS band,
and rise to their pads left of the output's vias. The inputs are short pins in the channel, OE
over a poly bar between its two gates and A over a poly bar across the gap between the runs.
"""

from asdec import template as T
from asdec.layout import GATE_HALF, LANE, M2_WIDTH, N_LEVEL, N_STRIP, P_STRIP, STRIP_HALF, Slice
from asdec.slices.decoders import SHARED

DRIVER_WIDTH = 5.28
DRIVER_TRACKS = {"OEN": 1, "OE": 2, "PG": 3, "A": 4}
# OEN and PG rise from their buses to the right run's pads on these tracks
RISERS = {"OEN": 7, "PG": 8}
INPUTS = ("A", "OE")

# LEFT RUN: OEN under its track, then VSS, the NAND2's series node and PG
INVERTER_GATE = T.track_x(DRIVER_TRACKS["OEN"]) + SHARED / 2
OE_GATE = INVERTER_GATE + SHARED            # the NAND2's OE device, at VSS
A_NAND_GATE = OE_GATE + SHARED              # the NAND2's A device, at PG
PG_N_STRIP = A_NAND_GATE + SHARED / 2
PG_P_STRIP = OE_GATE + SHARED / 2

# RIGHT RUN: VSS, NG, VSS, Z and VSS in the nMOS band
# Two gate pitches apart would do for the Activ space. The extra 0.18 um puts the OEN pad's
# riser on track 7 and the PG riser on track 8.
A_NOR_GATE = A_NAND_GATE + 2 * SHARED + 0.18
OEN_GATE = A_NOR_GATE + SHARED              # the NOR2's OEN device, at VDD
OUTPUT_GATES = (OEN_GATE + SHARED, OEN_GATE + 2 * SHARED)
NG_N_STRIP = A_NOR_GATE + SHARED / 2
NG_P_STRIP = A_NOR_GATE - SHARED / 2
Z_STRIP = OUTPUT_GATES[0] + SHARED / 2
# the output's vias sit right of the Z strips, a Metal2 space and more from the PG riser
OUTPUT_SHIFT = 0.095

VSS_STRIPS = (INVERTER_GATE + SHARED / 2, NG_P_STRIP, OEN_GATE + SHARED / 2, OUTPUT_GATES[1] + SHARED / 2)
VDD_STRIPS = (INVERTER_GATE + SHARED / 2, A_NAND_GATE + SHARED / 2, OEN_GATE + SHARED / 2,
              OUTPUT_GATES[1] + SHARED / 2)

# PADS
OE_PAD = T.track_x(DRIVER_TRACKS["OE"])
A_PAD = T.track_x(DRIVER_TRACKS["A"])
OEN_PAD = T.track_x(RISERS["OEN"])
PG_RISER = T.track_x(RISERS["PG"])
# pad half height and the output stage's poly jogs, as in the decoders' transmission gates
POLY_HALF = 0.15
JOG = 0.13
BOTTOM_JOG = (LANE["L"] - POLY_HALF, LANE["L"] - POLY_HALF + JOG)
TOP_JOG = (LANE["U"] + POLY_HALF - JOG, LANE["U"] + POLY_HALF)

# A riser's via on lane U stands under another net's pMOS strip, so it sits 0.02 um lower than
# the decoders' lane-U vias, and NG's lane-L wire below it runs 0.03 um lower than lane L.
RISER_VIA = P_STRIP[0] - 0.18 - 0.105
NG_WIRE = (N_STRIP[1] + 0.18, N_STRIP[1] + 0.34)

# BUSES, Metal2 a Metal2 space clear of the strip vias
BOTTOM_BUS = (0.30, 0.50)
TOP_BUS = (3.28, 3.48)
VIA_REACH = 0.145               # Metal2 of a via past its centre

# PINS, a Metal2 space clear of PG's wire under A at the nMOS level and of PG's top bus
PIN_SPAN = (N_LEVEL + VIA_REACH + 0.21, TOP_BUS[0] - 0.21)
PIN_SPANS = {"OE": PIN_SPAN, "A": PIN_SPAN}


def m2_column(s, x, y1, y2):
    s.m2(x - M2_WIDTH / 2, y1, x + M2_WIDTH / 2, y2, 0)


# LEFT RUN
def left_run(s):
    """The inverter and the NAND2, with OE on a poly bar between their gates."""
    s.nmos(0, INVERTER_GATE, OE_GATE, A_NAND_GATE)
    s.pmos(0, INVERTER_GATE, OE_GATE, A_NAND_GATE)
    for gate in (INVERTER_GATE, OE_GATE, A_NAND_GATE):
        s.bridge(0, gate)
    s.to_vss(0, VSS_STRIPS[0])
    s.to_vdd(0, VDD_STRIPS[0])
    s.to_vdd(0, VDD_STRIPS[1])

    s.gate_pad(0, OE_PAD, "L", gate=INVERTER_GATE)
    s.poly(OE_PAD, LANE["L"] - POLY_HALF, OE_GATE + GATE_HALF, LANE["L"] + POLY_HALF, 0)
    # a pad's length of wire for the Metal1 area rule
    s.lane_wire(0, "L", OE_PAD - 0.25, OE_PAD)
    s.lane_via(0, "L", OE_PAD)


def oen_wiring(s):
    """OEN from its strips down track 1 to the bottom bus and up track 7 to the NOR2's pad."""
    x = T.track_x(DRIVER_TRACKS["OEN"])
    s.strip_via(0, x, "n")
    top = s.strip_via(0, x, "p") + VIA_REACH
    m2_column(s, x, BOTTOM_BUS[0], top)
    s.m2(x - M2_WIDTH / 2, BOTTOM_BUS[0], OEN_PAD + M2_WIDTH / 2, BOTTOM_BUS[1], 0)
    s.via1(0, OEN_PAD, RISER_VIA)
    m2_column(s, OEN_PAD, BOTTOM_BUS[0], RISER_VIA + VIA_REACH)


def pg_wiring(s):
    """PG from its strips up track 3 to the top bus and down track 8 to the output pMOS pad."""
    x = T.track_x(DRIVER_TRACKS["PG"])
    s.strip_via(0, PG_N_STRIP, "n")
    s.m2(x - M2_WIDTH / 2, N_LEVEL - M2_WIDTH / 2, PG_N_STRIP + M2_WIDTH / 2, N_LEVEL + M2_WIDTH / 2, 0)
    s.strip_via(0, x, "p", strip=PG_P_STRIP)
    m2_column(s, x, N_LEVEL - VIA_REACH, TOP_BUS[1])
    s.m2(x - M2_WIDTH / 2, TOP_BUS[0], PG_RISER + M2_WIDTH / 2, TOP_BUS[1], 0)
    s.via1(0, PG_RISER, RISER_VIA)
    m2_column(s, PG_RISER, RISER_VIA - VIA_REACH, TOP_BUS[1])
    # past the pad for the Metal1 area rule
    s.lane_wire(0, "U", PG_RISER, OUTPUT_GATES[0] + 0.12)


# RIGHT RUN
def right_run(s):
    """The NOR2 and the output stage, with A on a poly bar from the NAND2's A gate."""
    s.nmos(0, A_NOR_GATE, OEN_GATE, *OUTPUT_GATES)
    s.pmos(0, A_NOR_GATE, OEN_GATE, *OUTPUT_GATES)
    s.bridge(0, A_NOR_GATE)
    s.bridge(0, OEN_GATE)
    for x in VSS_STRIPS[1:]:
        s.to_vss(0, x)
    for x in VDD_STRIPS[2:]:
        s.to_vdd(0, x)

    # A
    s.gate_pad(0, A_PAD, "L", gate=A_NAND_GATE)
    s.poly(A_PAD, LANE["L"] - POLY_HALF, A_NOR_GATE + GATE_HALF, LANE["L"] + POLY_HALF, 0)
    s.lane_wire(0, "L", A_PAD - 0.25, A_PAD)
    s.lane_via(0, "L", A_PAD)

    # OEN, its pad far enough right of the A gate for the poly space and its wire as long as NG's
    # Metal1 space allows, for the Metal1 area rule
    s.gate_pad(0, OEN_PAD, "U", gate=OEN_GATE)
    s.lane_wire(0, "U", OEN_PAD - 0.22, OEN_PAD)

    # NG from both strips along the bottom of the channel to the output nMOS pad
    s.m1(NG_P_STRIP - STRIP_HALF, NG_WIRE[0], NG_P_STRIP + STRIP_HALF, P_STRIP[0] + 0.05, 0)
    s.m1(NG_N_STRIP - STRIP_HALF, N_STRIP[1] - 0.05, NG_N_STRIP + STRIP_HALF, NG_WIRE[1], 0)
    s.m1(NG_P_STRIP - STRIP_HALF, NG_WIRE[0], OUTPUT_GATES[1] + STRIP_HALF, NG_WIRE[1], 0)

    # OUTPUT STAGE, nMOS gates joined along the bottom of the channel and pMOS gates along the top,
    # the PG pad on the first column beside its riser and the NG pad on the second
    first, second = OUTPUT_GATES
    s.poly(first - GATE_HALF, BOTTOM_JOG[0], second + GATE_HALF, BOTTOM_JOG[1], 0)
    s.poly(first - GATE_HALF, TOP_JOG[0], second + GATE_HALF, TOP_JOG[1], 0)
    s.gate_pad(0, first, "U")
    s.gate_pad(0, second, "L")
    s.output("Z", 0, Z_STRIP, Z_STRIP, shift=(OUTPUT_SHIFT, OUTPUT_SHIFT))


def linedrv_tri(device_dir):
    """asdec_linedrv_tri: 12 devices, each output finger pair drawn as two devices."""
    s = Slice("asdec_linedrv_tri", rows=1, width=DRIVER_WIDTH, device_dir=device_dir)
    s.frame()

    left_run(s)
    right_run(s)
    oen_wiring(s)
    pg_wiring(s)

    for net in INPUTS:
        s.input_track(net, DRIVER_TRACKS[net], *PIN_SPANS[net])
    return s


SLICES = {"asdec_linedrv_tri": linedrv_tri}
