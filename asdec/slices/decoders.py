"""The 2-4 decoder slices: one decoded output per row, rows 0 to 3 for D0 to D3.

Input and inverted-input tracks run on Metal2 over the devices, two grid steps or more
apart wherever two of them share rows. Each row ends at the right in the gate that drives
its output, whose strips climb to Metal2 right of the last track. A net leaves its track
through a via onto a gate pad, onto a channel lane (L for the nMOS side, U for the pMOS
side) or onto a strip that lies under the track.
"""

from asdec import template as T
from asdec.layout import LANE, N_STRIP, P_STRIP, STRIP_HALF, WIRE, Slice

SHARED = 0.51           # gate pitch of two devices sharing a diffusion contact


class Tracks:
    """Vertical Metal2 tracks, drawn once every row has placed its vias."""

    def __init__(self, sliced, positions, pins):
        self.slice = sliced
        self.positions = positions
        self.pins = pins          # pin name of each input track
        self.spans = {net: [] for net in positions}

    def x(self, net):
        return T.track_x(self.positions[net])

    def _record(self, row, net, y):
        self.spans[net].append(self.slice.to_global(row, 0, y)[1])

    def lane(self, row, lane, net):
        self._record(row, net, self.slice.lane_via(row, lane, self.x(net)))

    def strip(self, row, band, net, strip=None):
        """A via at a strip's level, on the strip under the track or beside it at strip."""
        self._record(row, net, self.slice.strip_via(row, self.x(net), band, strip))

    def draw(self, least=None):
        """Each track from its lowest to its highest via, and over least = (y1, y2) at least."""
        reach = 0.145
        for net, ys in self.spans.items():
            if not ys:
                raise ValueError(f"{self.slice.name}: track {net} has no via")
            x = self.x(net)
            low, high = min(ys) - reach, max(ys) + reach
            if least is not None:
                low, high = min(low, least[0]), max(high, least[1])
            box = (x - T.PIN_WIDTH / 2, low, x + T.PIN_WIDTH / 2, high)
            if net in self.pins:
                self.slice.input_track(self.pins[net], self.positions[net], box[1], box[3])
            else:
                self.slice.m2(*box)


# GATE CONNECTIONS
def lane_gate(s, tracks, row, net, gate, lane):
    """A pad on a lane at the gate and a lane wire from the net's track."""
    s.gate_pad(row, gate, lane)
    s.lane_wire(row, lane, tracks.x(net), gate)
    tracks.lane(row, lane, net)


def strip_to_lane(s, tracks, row, net):
    """Metal1 from the nMOS strip under a track up to lane L, where a lane-L via would crowd a lane-U pad."""
    x = tracks.x(net)
    s.m1(x - STRIP_HALF, N_STRIP[1] - 0.05, x + STRIP_HALF, WIRE["L"][1], row)


# STATIC GATES
def static_gate(s, row, x1, nand, shift=(0.0, 0.0)):
    """NOR2 or NAND2 with gates at x1 and x1 + 0.51, the first gate's series device at its supply.

    Returns the output's nMOS and pMOS strips. The gates' pads and wires are the caller's.
    """
    x2 = x1 + SHARED
    s.nmos(row, x1, x2)
    s.pmos(row, x1, x2)
    s.bridge(row, x1)
    s.bridge(row, x2)
    supply, middle, last = s.strip_x(x1, -1), s.strip_x(x1, +1), s.strip_x(x2, +1)
    s.to_vss(row, supply)
    s.to_vdd(row, supply)
    if nand:
        s.to_vdd(row, last)
        return last, middle
    s.to_vss(row, last)
    return middle, last


def static_row(s, tracks, row, first, second, out_net, nand):
    """A 20T row: the first input on lane L and the second on lane U, both from the left."""
    x1 = CMOS_GATE
    x_n, x_p = static_gate(s, row, x1, nand)
    lane_gate(s, tracks, row, first, x1, "L")
    lane_gate(s, tracks, row, second, x1 + SHARED, "U")
    s.output(out_net, row, x_n, x_p)


def inverter(s, tracks, row, gate, out_net, side):
    """Inverter whose drain strips lie under out_net's track; side -1 puts the drain left of the gate."""
    s.nmos(row, gate)
    s.pmos(row, gate)
    s.bridge(row, gate)
    supply = s.strip_x(gate, -side)
    s.to_vss(row, supply)
    s.to_vdd(row, supply)
    tracks.strip(row, "n", out_net)
    tracks.strip(row, "p", out_net)


# 20T
CMOS_GATE = 3.30        # first gate of a row; the last strip then keeps the Activ margin
CMOS_TRACKS = {"AN": 1, "A": 2, "BN": 3, "B": 5}


def inverter_of_a(s, tracks, row):
    """A to AN, the gate pad under the A track a step right of the gate."""
    gate = tracks.x("AN") + 0.255
    inverter(s, tracks, row, gate, "AN", side=-1)
    s.gate_pad(row, tracks.x("A"), "L", gate=gate)


def inverter_of_b(s, tracks, row):
    """B to BN, the gate fed by the lane-U wire that carries B on to the row's gate."""
    gate = tracks.x("BN") - 0.255
    inverter(s, tracks, row, gate, "BN", side=+1)
    s.gate_pad(row, gate, "U")
    s.lane_wire(row, "U", gate, tracks.x("B"))


def dec2to4_cmos(device_dir):
    """asdec_dec2to4_cmos: two inverters and four NOR2 gates (20T)."""
    s = Slice("asdec_dec2to4_cmos", rows=4, width=4.32, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, CMOS_TRACKS, pins={"A": "A", "B": "B"})

    static_row(s, tracks, 0, "A", "B", "D0", nand=False)
    inverter_of_a(s, tracks, 1)
    static_row(s, tracks, 1, "A", "BN", "D1", nand=False)
    inverter_of_b(s, tracks, 2)
    static_row(s, tracks, 2, "AN", "B", "D2", nand=False)
    static_row(s, tracks, 3, "AN", "BN", "D3", nand=False)

    tracks.draw()
    return s


def dec2to4_cmos_inv(device_dir):
    """asdec_dec2to4_cmos_inv: two inverters and four NAND2 gates (20T), the rows of the 20T upside down."""
    s = Slice("asdec_dec2to4_cmos_inv", rows=4, width=4.32, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, CMOS_TRACKS, pins={"A": "A", "B": "B"})

    static_row(s, tracks, 0, "AN", "BN", "I0", nand=True)
    inverter_of_b(s, tracks, 1)
    static_row(s, tracks, 1, "AN", "B", "I1", nand=True)
    inverter_of_a(s, tracks, 2)
    static_row(s, tracks, 2, "A", "BN", "I2", nand=True)
    static_row(s, tracks, 3, "A", "B", "I3", nand=True)

    tracks.draw()
    return s


# MIXED LOGIC
# The gate of each row sits at the right: its propagate strip, a gate, the output strip,
# a second gate and a supply strip, at the 0.51 um pitch. The propagate strip lies
# 0.075 um left of the B track so that a via pad on it clears the output strip by the
# Metal1 space.
PROPAGATE = 2.565
FIRST_GATE = PROPAGATE + 0.255
OUTPUT = PROPAGATE + 0.51
SECOND_GATE = PROPAGATE + 0.765
LAST = PROPAGATE + 1.02
# output vias this far right of the output strips, a Metal1 space from the last strip
OUTPUT_SHIFT = 0.095
MIXED_TRACKS = {"A": 1, "AN": 3, "B": 5}
INVERTER_GATE = 1.425   # the one inverter's gate, its drain under the AN track


def b_pad(s, tracks, row):
    """B from a lane-L pad under its own track, tied to the first gate, long enough for the Metal1 area rule."""
    s.gate_pad(row, tracks.x("B"), "L", gate=FIRST_GATE)
    s.lane_wire(row, "L", tracks.x("B") - 0.25, tracks.x("B"))
    tracks.lane(row, "L", "B")


def dvl(s, tracks, row, control, out_net, inverting):
    """DVL gate: a device gated by B passes the propagate strip, two more gated by B and control
    tie the output to the rail; nMOS pull-downs for AND, pMOS pull-ups for OR."""
    s.nmos(row, FIRST_GATE)
    s.pmos(row, FIRST_GATE)
    s.bridge(row, FIRST_GATE)
    if inverting:
        s.pmos(row, SECOND_GATE)
        s.to_vdd(row, PROPAGATE)
        s.to_vdd(row, LAST)
    else:
        s.nmos(row, SECOND_GATE)
        s.gate_line(row, SECOND_GATE, N_STRIP[1], LANE["U"])
        s.to_vss(row, PROPAGATE)
        s.to_vss(row, LAST)

    b_pad(s, tracks, row)
    lane_gate(s, tracks, row, control, SECOND_GATE, "U")
    s.output(out_net, row, OUTPUT, OUTPUT, shift=(OUTPUT_SHIFT, OUTPUT_SHIFT))


def tgl(s, tracks, row, single, shared, out_net, pad, inverting, from_strip=False):
    """TGL gate: B passes a transmission gate; the rail device shares the gate net of one side.

    single drives the other side's device alone, from a pad at the first gate. shared drives
    the rail device and its side of the gate, joined by a poly jog to a pad at pad, far enough
    left that its wire does not run beside the single net's wire. For AND the shared side is
    the pMOS and the jog runs along the top of the channel; for OR it is the nMOS and the jog
    runs along the bottom. from_strip takes the lane-L net from the strip under its track.
    """
    s.nmos(row, FIRST_GATE)
    s.pmos(row, FIRST_GATE)
    tracks.strip(row, "n", "B", strip=PROPAGATE)
    tracks.strip(row, "p", "B", strip=PROPAGATE)
    single_lane, shared_lane = ("U", "L") if inverting else ("L", "U")

    s.gate_pad(row, FIRST_GATE, single_lane)
    s.lane_wire(row, single_lane, tracks.x(single), FIRST_GATE)

    if inverting:
        s.pmos(row, SECOND_GATE)
        s.to_vdd(row, LAST)
        low = LANE["L"] - 0.15
        s.poly(pad - 0.15, low, SECOND_GATE + 0.065, low + 0.13, row)
        s.gate_line(row, SECOND_GATE, low, P_STRIP[0])
    else:
        s.nmos(row, SECOND_GATE)
        s.to_vss(row, LAST)
        top = LANE["U"] + 0.15
        s.poly(pad - 0.15, top - 0.13, SECOND_GATE + 0.065, top, row)
        s.gate_line(row, SECOND_GATE, N_STRIP[1], top)
    s.gate_pad(row, pad, shared_lane)
    # at least a pad's length of wire, for the Metal1 area rule where the track is overhead
    s.lane_wire(row, shared_lane, min(tracks.x(shared), pad - 0.25), pad)

    for net, lane in ((single, single_lane), (shared, shared_lane)):
        if from_strip and lane == "L":
            strip_to_lane(s, tracks, row, net)
        else:
            tracks.lane(row, lane, net)

    s.output(out_net, row, OUTPUT, OUTPUT, shift=(OUTPUT_SHIFT, OUTPUT_SHIFT))


def static_right(s, tracks, row, out_net, nand):
    """NOR2 or NAND2 of A and B in the gate columns, B's series device at the supply."""
    x_n, x_p = static_gate(s, row, FIRST_GATE, nand)
    b_pad(s, tracks, row)
    lane_gate(s, tracks, row, "A", SECOND_GATE, "U")
    # only the output strip in the middle column has room for the shifted via
    shift = (0.0, OUTPUT_SHIFT) if nand else (OUTPUT_SHIFT, 0.0)
    s.output(out_net, row, x_n, x_p, shift=shift)


def inverter_row(s, tracks, row):
    """The one inverter, A to AN, with its lane-U pad on the wire that brings A along the row."""
    inverter(s, tracks, row, INVERTER_GATE, "AN", side=+1)
    s.gate_pad(row, INVERTER_GATE, "U")


def d2_d3(s, tracks):
    """Rows 2 and 3 of 2-4LP and 2-4HP: D2 = AB' with A along the pMOS level from its track,
    and D3 = AB."""
    tracks.strip(2, "p", "A")
    s.level_wire(2, "p", tracks.x("A"), PROPAGATE)
    dvl(s, tracks, 2, "AN", "D2", inverting=False)
    tgl(s, tracks, 3, "A", "AN", "D3", pad=tracks.x("AN"), inverting=False)


def i1_i2(s, tracks):
    """Rows 1 and 2 of 2-4LPI and 2-4HPI: I1 = A + B' with A along the nMOS level from its
    track, and I2 = A' + B."""
    tracks.strip(1, "n", "A")
    s.level_wire(1, "n", tracks.x("A"), PROPAGATE)
    dvl(s, tracks, 1, "AN", "I1", inverting=True)
    # the A pad stays a Metal1 space diagonally clear of the AN via on lane U
    tgl(s, tracks, 2, "AN", "A", "I2", pad=tracks.x("AN") - 0.38, inverting=True)


def dec2to4_lp(device_dir):
    """asdec_dec2to4_lp: 2-4LP, DVL gates for D0 and D2 and TGL gates for D1 and D3 (14T)."""
    s = Slice("asdec_dec2to4_lp", rows=4, width=3.84, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, MIXED_TRACKS, pins={"A": "A", "B": "B"})

    # D0 = A'B': AN from the inverter's drain along the pMOS level
    inverter_row(s, tracks, 0)
    s.level_wire(0, "p", tracks.x("AN"), PROPAGATE)
    dvl(s, tracks, 0, "A", "D0", inverting=False)

    # the A pad stays a Metal1 space diagonally clear of the AN via on lane L
    tgl(s, tracks, 1, "AN", "A", "D1", pad=tracks.x("AN") - 0.38, inverting=False)

    d2_d3(s, tracks)

    tracks.draw()
    return s


def dec2to4_hp(device_dir):
    """asdec_dec2to4_hp: 2-4HP, 2-4LP with D0 as a static NOR2 (15T); the inverter moves to row 1."""
    s = Slice("asdec_dec2to4_hp", rows=4, width=3.84, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, MIXED_TRACKS, pins={"A": "A", "B": "B"})

    static_right(s, tracks, 0, "D0", nand=False)

    # the pMOS of D1's transmission gate takes A from the inverter's own pad
    inverter_row(s, tracks, 1)
    tgl(s, tracks, 1, "AN", "A", "D1", pad=INVERTER_GATE, inverting=False, from_strip=True)

    d2_d3(s, tracks)

    tracks.draw()
    return s


def dec2to4_lpi(device_dir):
    """asdec_dec2to4_lpi: 2-4LPI, TGL gates for I0 and I2 and DVL gates for I1 and I3 (14T)."""
    s = Slice("asdec_dec2to4_lpi", rows=4, width=3.84, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, MIXED_TRACKS, pins={"A": "A", "B": "B"})

    tgl(s, tracks, 0, "A", "AN", "I0", pad=tracks.x("AN"), inverting=True)

    i1_i2(s, tracks)

    # I3 = A' + B': AN from the inverter's drain along the nMOS level
    inverter_row(s, tracks, 3)
    s.level_wire(3, "n", tracks.x("AN"), PROPAGATE)
    dvl(s, tracks, 3, "A", "I3", inverting=True)

    tracks.draw()
    return s


def dec2to4_hpi(device_dir):
    """asdec_dec2to4_hpi: 2-4HPI, 2-4LPI with I3 as a static NAND2 (15T); the inverter moves to row 0."""
    s = Slice("asdec_dec2to4_hpi", rows=4, width=3.84, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, MIXED_TRACKS, pins={"A": "A", "B": "B"})

    # the AN pad sits a poly space right of the inverter's own pad
    inverter_row(s, tracks, 0)
    tgl(s, tracks, 0, "A", "AN", "I0", pad=tracks.x("AN") + 0.24, inverting=True, from_strip=True)

    i1_i2(s, tracks)

    static_right(s, tracks, 3, "I3", nand=True)

    tracks.draw()
    return s


SLICES = {
    "asdec_dec2to4_cmos": dec2to4_cmos,
    "asdec_dec2to4_cmos_inv": dec2to4_cmos_inv,
    "asdec_dec2to4_lp": dec2to4_lp,
    "asdec_dec2to4_hp": dec2to4_hp,
    "asdec_dec2to4_lpi": dec2to4_lpi,
    "asdec_dec2to4_hpi": dec2to4_hpi,
}
