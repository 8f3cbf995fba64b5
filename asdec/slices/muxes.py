"""The multiplexer slice, Y = S ? A1 : A0: an inverter of S and two transmission gates in one row.

Each transmission gate has its nMOS and pMOS on one gate line with opposite gate nets, so the
two lines carry crossed nets. S takes all three of its gates on poly, along the top of the
channel from the inverter to the first pMOS gate and down a step between the lines to the
second nMOS gate. SN runs on Metal1 along lane U to pads on the other two gates.
"""

from asdec import template as T
from asdec.layout import GATE_HALF, LANE, N_LEVEL, N_STRIP, P_LEVEL, P_STRIP, STRIP_HALF, WIRE, Slice
from asdec.slices.decoders import SHARED, Tracks
from asdec.slices.postdecoders import PIN_SPAN

MUX_WIDTH = 3.36
MUX_TRACKS = {"S": 1, "A0": 3, "A1": 6}

# INVERTER, its gate a gate pitch from the left edge's Activ margin
INVERTER_GATE = 0.51
SN_STRIP = INVERTER_GATE - SHARED / 2
SUPPLY_STRIP = INVERTER_GATE + SHARED / 2

# TRANSMISSION GATES
# The two gates stand 0.885 um apart rather than at the shared pitch. The S step between them
# needs 0.79 um to keep the poly space from the SN pads on both gate lines, and the two
# devices' contacts over the Y diffusion need 0.85 um for the contact space. The devices'
# Activ and Metal1 are joined over the Y diffusion between them.
A0_STRIP = T.track_x(MUX_TRACKS["A0"])
A0_GATE = A0_STRIP + SHARED / 2
A1_GATE = A0_GATE + 0.885
A1_STRIP = A1_GATE + SHARED / 2
Y_STRIPS = (A0_GATE + SHARED / 2, A1_GATE - SHARED / 2)
SN_PAD = A1_GATE - 0.02           # on the second gate line, a Metal1 space left of the A1 bar
STEP = A0_GATE + 0.445            # the S poly's way down, midway between the gates on the 5 nm grid
# A1 joins its strips through the channel on Metal1, because the output pin crosses its
# column on Metal2. The bar stands right of the strips, clear of the SN pad.
A1_BAR = (SN_PAD + 0.13 + 0.18, SN_PAD + 0.13 + 0.34)

# POLY JOGS, at the heights of the transmission gates' jogs in asdec.slices.decoders
JOG = 0.13
TOP_JOG = (LANE["U"] + 0.15 - JOG, LANE["U"] + 0.15)
BOTTOM_JOG = (LANE["L"] - 0.15, LANE["L"] - 0.15 + JOG)

# PINS
# S and A0 run most of the row's height, as the postdecoders' pins do. A1 lies right of the
# output's vias, so it stops a Metal2 space below the output pin.
OUTPUT_X = T.track_x(4)           # the output's vias, a grid step right of A0
A1_TOP = T.PITCH / 2 - T.PIN_WIDTH / 2 - 0.21
PIN_SPANS = {"S": PIN_SPAN, "A0": PIN_SPAN, "A1": (PIN_SPAN[0], A1_TOP)}


def joined_devices(s, row):
    """The two pairs, with Activ and Metal1 filled over the Y diffusion between them."""
    s.nmos(row, A0_GATE, A1_GATE)
    s.pmos(row, A0_GATE, A1_GATE)
    left, right = Y_STRIPS
    n_active = (T.NMOS_ACTIVE_BOTTOM, T.NMOS_ACTIVE_BOTTOM + T.WN)
    p_active = (T.PMOS_ACTIVE_TOP - T.WP, T.PMOS_ACTIVE_TOP)
    for low, high in (n_active, p_active):
        s.box("Activ", left, low, right, high, row)
    for low, high in (N_STRIP, P_STRIP):
        s.m1(left, low, right, high, row)


def s_poly(s, row):
    """S from the inverter's gate along the top of the channel, then down to the second nMOS gate."""
    s.bridge(row, INVERTER_GATE)
    s.poly(INVERTER_GATE - GATE_HALF, TOP_JOG[0], STEP + GATE_HALF, TOP_JOG[1], row)
    s.gate_line(row, STEP, BOTTOM_JOG[0], TOP_JOG[1])
    s.poly(STEP - GATE_HALF, BOTTOM_JOG[0], A1_GATE + GATE_HALF, BOTTOM_JOG[1], row)


def sn_wiring(s, row):
    """SN from its strips up the channel and along lane U to the pMOS gate of A1's pair, with a
    riser from the nMOS gate pad of A0's pair."""
    s.m1(SN_STRIP - STRIP_HALF, N_STRIP[1] - 0.05, SN_STRIP + STRIP_HALF, P_STRIP[0] + 0.05, row)
    s.lane_wire(row, "U", SN_STRIP, SN_PAD)
    s.gate_pad(row, A0_GATE, "L")
    s.m1(A0_GATE - 0.13, LANE["L"], A0_GATE + 0.13, WIRE["U"][1], row)
    s.gate_pad(row, SN_PAD, "U", gate=A1_GATE)


def mux2_tg(device_dir):
    """asdec_mux2_tg: Y = S ? A1 : A0, an inverter and two transmission gates (6T)."""
    s = Slice("asdec_mux2_tg", rows=1, width=MUX_WIDTH, device_dir=device_dir)
    s.frame()
    pins = {net: net for net in MUX_TRACKS}
    full = Tracks(s, {net: MUX_TRACKS[net] for net in ("S", "A0")}, pins)
    short = Tracks(s, {"A1": MUX_TRACKS["A1"]}, pins)

    # INVERTER OF S
    s.nmos(0, INVERTER_GATE)
    s.pmos(0, INVERTER_GATE)
    s.to_vss(0, SUPPLY_STRIP)
    s.to_vdd(0, SUPPLY_STRIP)
    # the S pad under its track, its lane-L wire long enough for the Metal1 area rule
    s.gate_pad(0, full.x("S"), "L", gate=INVERTER_GATE)
    s.lane_wire(0, "L", full.x("S"), full.x("S") + 0.28)
    full.lane(0, "L", "S")

    # TRANSMISSION GATES
    joined_devices(s, 0)
    s_poly(s, 0)
    sn_wiring(s, 0)
    full.strip(0, "n", "A0", strip=A0_STRIP)
    full.strip(0, "p", "A0", strip=A0_STRIP)
    s.m1(A1_BAR[0], N_LEVEL, A1_BAR[1], P_LEVEL, 0)
    short.strip(0, "n", "A1", strip=A1_STRIP)
    s.output("Y", 0, Y_STRIPS[0], Y_STRIPS[0], shift=(OUTPUT_X - Y_STRIPS[0],) * 2)

    full.draw(least=PIN_SPANS["S"])
    short.draw(least=PIN_SPANS["A1"])
    return s


SLICES = {"asdec_mux2_tg": mux2_tg}
