"""The 2-4 decoder slices: one decoded output per row, rows 0 to 3 for D0 to D3.

Input and inverted-input tracks run on Metal2 over the devices, two grid steps or more
apart wherever two of them share rows. Each row ends at the right in the gate that drives
its output, whose strips climb to Metal2 right of the last track. A net leaves its track
through a via onto a gate pad, onto a channel lane (L for the nMOS side, U for the pMOS
side) or onto a strip that lies under the track.
"""

from asdec import template as T
from asdec.layout import LANE, N_STRIP, Slice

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

    def draw(self):
        reach = 0.145
        for net, ys in self.spans.items():
            if not ys:
                raise ValueError(f"{self.slice.name}: track {net} has no via")
            x = self.x(net)
            box = (x - T.PIN_WIDTH / 2, min(ys) - reach, x + T.PIN_WIDTH / 2, max(ys) + reach)
            if net in self.pins:
                self.slice.input_track(self.pins[net], self.positions[net], box[1], box[3])
            else:
                self.slice.m2(*box)


# 20T
NOR_X = 3.30            # first NOR2 gate; the last VSS strip then keeps the Activ margin


def nor2(s, tracks, row, first, second, out_net):
    """Static NOR2 at the right of a row, the first input's pMOS at VDD."""
    x1, x2 = NOR_X, NOR_X + SHARED
    s.nmos(row, x1, x2)
    s.pmos(row, x1, x2)
    s.bridge(row, x1)
    s.bridge(row, x2)
    s.to_vss(row, s.strip_x(x1, -1))
    s.to_vss(row, s.strip_x(x2, +1))
    s.to_vdd(row, s.strip_x(x1, -1))

    s.gate_pad(row, x1, "L")
    s.lane_wire(row, "L", tracks.x(first), x1)
    tracks.lane(row, "L", first)
    s.gate_pad(row, x2, "U")
    s.lane_wire(row, "U", tracks.x(second), x2)
    tracks.lane(row, "U", second)

    s.output(out_net, row, s.strip_x(x1, +1), s.strip_x(x2, +1))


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


def dec2to4_cmos(device_dir):
    """asdec_dec2to4_cmos: two inverters and four NOR2 gates (20T)."""
    s = Slice("asdec_dec2to4_cmos", rows=4, width=4.32, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, {"AN": 1, "A": 2, "BN": 3, "B": 5}, pins={"A": "A", "B": "B"})

    nor2(s, tracks, 0, "A", "B", "D0")

    # A to AN: the gate pad sits under the A track, a step right of the gate
    gate = tracks.x("AN") + 0.255
    inverter(s, tracks, 1, gate, "AN", side=-1)
    s.gate_pad(1, tracks.x("A"), "L", gate=gate)
    nor2(s, tracks, 1, "A", "BN", "D1")

    # B to BN: the gate takes B from the lane-U wire that feeds D2's NOR
    gate = tracks.x("BN") - 0.255
    inverter(s, tracks, 2, gate, "BN", side=+1)
    s.gate_pad(2, gate, "U")
    s.lane_wire(2, "U", gate, tracks.x("B"))
    nor2(s, tracks, 2, "AN", "B", "D2")

    nor2(s, tracks, 3, "AN", "BN", "D3")

    tracks.draw()
    return s


# 2-4LP
# The gate of each row sits at the right: its propagate strip, a gate, the output strip,
# a second gate and a VSS strip. The propagate strip lies 0.075 um left of the B track
# so that a via pad on it clears the output strip by the Metal1 space.
PROPAGATE = 2.565
FIRST_GATE = PROPAGATE + 0.255
OUTPUT = PROPAGATE + 0.51
SECOND_GATE = PROPAGATE + 0.765
LAST_VSS = PROPAGATE + 1.02
# output vias this far right of the output strips, a Metal1 space from the last VSS strip
OUTPUT_SHIFT = 0.095


def dvl_and(s, tracks, row, control, out_net):
    """DVL AND: a pMOS gated by B passes the propagate strip, nMOS pull-downs gated by B and control."""
    s.nmos(row, FIRST_GATE, SECOND_GATE)
    s.pmos(row, FIRST_GATE)
    s.bridge(row, FIRST_GATE)
    s.to_vss(row, PROPAGATE)
    s.to_vss(row, LAST_VSS)

    # B from a pad under its own track, lengthened to the Metal1 area rule
    s.gate_pad(row, tracks.x("B"), "L", gate=FIRST_GATE)
    s.lane_wire(row, "L", tracks.x("B") - 0.25, tracks.x("B"))
    tracks.lane(row, "L", "B")

    s.gate_line(row, SECOND_GATE, N_STRIP[1], LANE["U"])
    s.gate_pad(row, SECOND_GATE, "U")
    s.lane_wire(row, "U", tracks.x(control), SECOND_GATE)
    tracks.lane(row, "U", control)

    s.output(out_net, row, OUTPUT, OUTPUT, shift=OUTPUT_SHIFT)


def tgl_and(s, tracks, row, control, complement, out_net, pad):
    """TGL AND: B passes a transmission gate; the pull-down shares the pMOS gate's net.

    The pMOS gate's lane-U pad lies at pad, far enough left that its Metal1 does not run
    beside the control's lane-L wire, which would couple the two tracks' nets.
    """
    s.nmos(row, FIRST_GATE, SECOND_GATE)
    s.pmos(row, FIRST_GATE)
    s.to_vss(row, LAST_VSS)

    tracks.strip(row, "n", "B", strip=PROPAGATE)
    tracks.strip(row, "p", "B", strip=PROPAGATE)

    s.gate_pad(row, FIRST_GATE, "L")
    s.lane_wire(row, "L", tracks.x(control), FIRST_GATE)
    tracks.lane(row, "L", control)

    # The pMOS gate and the pull-down meet in a poly jog along the top of the channel
    top = LANE["U"] + 0.15
    s.poly(pad - 0.15, top - 0.13, SECOND_GATE + 0.065, top, row)
    s.gate_line(row, SECOND_GATE, N_STRIP[1], top)
    s.gate_pad(row, pad, "U")
    # at least a pad's length of wire, for the Metal1 area rule where the track is overhead
    s.lane_wire(row, "U", min(tracks.x(complement), pad - 0.25), pad)
    tracks.lane(row, "U", complement)

    s.output(out_net, row, OUTPUT, OUTPUT, shift=OUTPUT_SHIFT)


def dec2to4_lp(device_dir):
    """asdec_dec2to4_lp: 2-4LP, DVL gates for D0 and D2 and TGL gates for D1 and D3 (14T)."""
    s = Slice("asdec_dec2to4_lp", rows=4, width=3.84, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, {"A": 1, "AN": 3, "B": 5}, pins={"A": "A", "B": "B"})

    # D0 = A'B': AN from the inverter's drain, under the AN track, along the pMOS level
    gate = tracks.x("AN") - 0.255
    inverter(s, tracks, 0, gate, "AN", side=+1)
    s.gate_pad(0, gate, "U")
    s.level_wire(0, "p", tracks.x("AN"), PROPAGATE)
    dvl_and(s, tracks, 0, "A", "D0")

    # the A pad stays a Metal1 space diagonally clear of the AN via on lane L
    tgl_and(s, tracks, 1, "AN", "A", "D1", pad=tracks.x("AN") - 0.38)

    # D2 = AB': A along the pMOS level from its track
    tracks.strip(2, "p", "A")
    s.level_wire(2, "p", tracks.x("A"), PROPAGATE)
    dvl_and(s, tracks, 2, "AN", "D2")

    tgl_and(s, tracks, 3, "A", "AN", "D3", pad=tracks.x("AN"))

    tracks.draw()
    return s


SLICES = {
    "asdec_dec2to4_cmos": dec2to4_cmos,
    "asdec_dec2to4_lp": dec2to4_lp,
}
