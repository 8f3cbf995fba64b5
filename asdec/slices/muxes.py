"""The multiplexer slice, Y = S ? A1 : A0: an inverter of S and two transmission gates in one row.

Each transmission gate has its nMOS and pMOS on one gate line with opposite gate nets, so the
two lines carry crossed nets. S takes all three of its gates on poly, along the top of the
channel from the inverter to the first pMOS gate and down a step between the lines to the
second nMOS gate. SN runs on Metal1 along lane U to pads on the other two gates.

The two 1:2 demultiplexer slices, Y0 = A S' and Y1 = A S, follow in two rows each.
"""

from asdec import template as T
from asdec.layout import GATE_HALF, LANE, M2_WIDTH, N_LEVEL, N_STRIP, P_LEVEL, P_STRIP, STRIP_HALF, WIRE, Slice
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


# DEMULTIPLEXERS
# Both demultiplexers hold Y0 in row 0 and Y1 in the mirrored row 1, with S on track 1. The
# inverter of S stands in row 0 at the multiplexer's place, its S pad under the S track. A
# runs on track 3 in the pass-transistor slice and on track 4 in the CMOS slice, which would
# be a grid step wider with A on track 3. DEMUX_TRACKS are the pass-transistor slice's inputs.
# The input pins run over both rows, clear of the edges as the postdecoders' pins are.
DEMUX_TRACKS = {"S": 1, "A": 3}
DEMUX_PIN_SPANS = {"S": (0.40, 7.16), "A": (0.40, 7.16)}


def pass_output(s, net, row, x):
    """Output from an nMOS strip at x alone, up to a Metal2 pin at the middle of the row."""
    middle = T.PITCH / 2
    s.strip_via(row, x, "n")
    s.m2_vertical(row, x, N_LEVEL, middle)
    x1, y1 = s.to_global(row, x - M2_WIDTH / 2, middle - M2_WIDTH / 2)
    x2, y2 = s.to_global(row, s.width, middle + M2_WIDTH / 2)
    box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    s.m2(*box)
    s.pin(net, "Metal2", box)


def s_inverter(s, tracks):
    """The inverter of S in row 0, its SN strips joined up the channel at the left edge."""
    s.nmos(0, INVERTER_GATE)
    s.pmos(0, INVERTER_GATE)
    s.bridge(0, INVERTER_GATE)
    s.to_vss(0, SUPPLY_STRIP)
    s.to_vdd(0, SUPPLY_STRIP)
    s.gate_pad(0, tracks.x("S"), "L", gate=INVERTER_GATE)
    tracks.lane(0, "L", "S")
    s.m1(SN_STRIP - STRIP_HALF, N_STRIP[1] - 0.05, SN_STRIP + STRIP_HALF, P_STRIP[0] + 0.05, 0)


# PASS TRANSISTORS
# Each row is one diffusion run: A, the pass gate, the output, the pull-down's gate and VSS.
# The A strip lies a little left of the A track, so that the run keeps the Activ margin at
# the right edge and the output's via clears the A track by the Metal2 space. SN has a track
# of its own at the right, between the two output pins. It lands on Metal1 in the empty pMOS
# band of each row, where the only pMOS is the inverter's at the left.
DEMUX_PT_WIDTH = 2.88
DEMUX_PT_TRACKS = {**DEMUX_TRACKS, "SN": 5}
PT_A_STRIP = 1.605
PT_PASS = PT_A_STRIP + SHARED / 2
PT_OUTPUT = PT_PASS + SHARED / 2
PT_PULL = PT_OUTPUT + SHARED / 2
PT_VSS = PT_PULL + SHARED / 2


def sn_landing(s, inner, row, x):
    """SN from a lane-U wire at x up to its via on the SN track at the pMOS level."""
    s.lane_wire(row, "U", x, inner.x("SN"))
    s.m1(inner.x("SN") - 0.105, WIRE["U"][0], inner.x("SN") + 0.105, P_LEVEL, row)
    inner.strip(row, "p", "SN")


def pass_row(s, tracks, row, out_net, pass_net, pull_net):
    """A to the output through a pass device, the output to VSS through a pull-down. The S gate
    takes lane L from the S track and the SN gate lane U."""
    s.nmos(row, PT_PASS, PT_PULL)
    s.to_vss(row, PT_VSS)
    tracks.strip(row, "n", "A", strip=PT_A_STRIP)
    for gate, net in ((PT_PASS, pass_net), (PT_PULL, pull_net)):
        if net == "S":
            s.gate_pad(row, gate, "L")
            s.lane_wire(row, "L", tracks.x("S"), gate)
        else:
            s.gate_line(row, gate, N_STRIP[1], LANE["U"])
            s.gate_pad(row, gate, "U")
    pass_output(s, out_net, row, PT_OUTPUT)


def demux2_pt(device_dir):
    """asdec_demux2_pt: Y0 = A S', Y1 = A S, an inverter, two pass devices and two pull-downs (6T)."""
    s = Slice("asdec_demux2_pt", rows=2, width=DEMUX_PT_WIDTH, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, DEMUX_TRACKS, pins={net: net for net in DEMUX_TRACKS})
    inner = Tracks(s, {"SN": DEMUX_PT_TRACKS["SN"]}, pins={})

    # ROW 0, Y0 = A S'
    s_inverter(s, tracks)
    pass_row(s, tracks, 0, "Y0", "SN", "S")
    sn_landing(s, inner, 0, SN_STRIP)

    # ROW 1, Y1 = A S
    pass_row(s, tracks, 1, "Y1", "S", "SN")
    tracks.lane(1, "L", "S")
    sn_landing(s, inner, 1, PT_PULL)

    tracks.draw(least=DEMUX_PIN_SPANS["S"])
    inner.draw()
    return s


# STATIC CMOS
# Each row is an AND2 of A and X, X being SN in row 0 and S in row 1, in one diffusion run: the
# NAND2's output strip, X's gate, A's gate, the supply strips that the output inverter shares,
# its gate and the output. A's series device sits at VSS and X's at the output node N, and A
# sits one grid step further right than in the pass-transistor slice, over A's gate.
# N leaves its nMOS strip on Metal2, between the S and A tracks, and comes down its pMOS strip
# to lane U, which it follows to the inverter's gate. X's pad stands left of N's strip on lane
# U and A's under its track on lane L, so that no pad lies beside a Metal1 riser.
DEMUX_CMOS_WIDTH = 3.36
DEMUX_CMOS_TRACKS = {"S": 1, "A": 4}
CMOS_N_STRIP = 1.335
CMOS_X_GATE = CMOS_N_STRIP + SHARED / 2
CMOS_X_PAD = 1.40
CMOS_A_GATE = CMOS_X_GATE + SHARED
CMOS_INVERTER = CMOS_A_GATE + SHARED
CMOS_OUTPUT = CMOS_INVERTER + SHARED / 2
CMOS_N_VIA = 1.75                 # on the pMOS strip, a Metal2 space left of the A track


def and_row(s, tracks, row, out_net):
    """The NAND2 and the output inverter of one row; X's wire to its pad is the caller's."""
    gates = (CMOS_X_GATE, CMOS_A_GATE, CMOS_INVERTER)
    s.nmos(row, *gates)
    s.pmos(row, *gates)
    for gate in gates:
        s.bridge(row, gate)
    s.to_vdd(row, CMOS_N_STRIP)
    shared = CMOS_A_GATE + SHARED / 2
    s.to_vss(row, shared)
    s.to_vdd(row, shared)

    # INPUTS
    s.gate_pad(row, CMOS_X_PAD, "U", gate=CMOS_X_GATE)
    s.gate_pad(row, CMOS_A_GATE, "L")
    s.lane_wire(row, "L", CMOS_A_GATE - 0.24, tracks.x("A"))
    tracks.lane(row, "L", "A")

    # N, ON METAL2 FROM ITS nMOS STRIP AND DOWN ITS pMOS STRIP TO THE INVERTER
    p_strip = CMOS_X_GATE + SHARED / 2
    s.strip_via(row, CMOS_N_STRIP, "n")
    s.strip_via(row, CMOS_N_VIA, "p", p_strip)
    s.m2_vertical(row, CMOS_N_STRIP, N_LEVEL, P_LEVEL)
    s.m2(CMOS_N_STRIP - M2_WIDTH / 2, P_LEVEL - M2_WIDTH / 2, CMOS_N_VIA + M2_WIDTH / 2, P_LEVEL + M2_WIDTH / 2, row)
    s.m1(p_strip - STRIP_HALF, WIRE["U"][0], p_strip + STRIP_HALF, P_STRIP[0] + 0.05, row)
    s.lane_wire(row, "U", p_strip, CMOS_INVERTER)
    s.gate_pad(row, CMOS_INVERTER, "U")

    s.output(out_net, row, CMOS_OUTPUT, CMOS_OUTPUT)


def demux2_cmos(device_dir):
    """asdec_demux2_cmos: Y0 = A S', Y1 = A S, an inverter and two AND2 gates (14T)."""
    s = Slice("asdec_demux2_cmos", rows=2, width=DEMUX_CMOS_WIDTH, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, DEMUX_CMOS_TRACKS, pins={net: net for net in DEMUX_CMOS_TRACKS})

    # ROW 0, Y0 = A S'
    s_inverter(s, tracks)
    s.lane_wire(0, "L", tracks.x("S"), tracks.x("S") + 0.28)
    s.lane_wire(0, "U", SN_STRIP, CMOS_X_PAD)
    and_row(s, tracks, 0, "Y0")

    # ROW 1, Y1 = A S
    s.lane_wire(1, "U", tracks.x("S"), CMOS_X_PAD)
    tracks.lane(1, "U", "S")
    and_row(s, tracks, 1, "Y1")

    tracks.draw(least=DEMUX_PIN_SPANS["S"])
    return s


SLICES = {
    "asdec_mux2_tg": mux2_tg,
    "asdec_demux2_pt": demux2_pt,
    "asdec_demux2_cmos": demux2_cmos,
}
