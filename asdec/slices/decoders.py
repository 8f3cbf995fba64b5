"""The 2-4 decoder slices: one decoded output per row, rows 0 to 3 for D0 to D3.

Every slice keeps the same floorplan. Vertical Metal2 tracks at the left carry A, B and
the inverted inputs between rows. In each row a net leaves its track on one of four
Metal1 levels: lane L (the nMOS gate contacts), lane U (the pMOS gate contacts), or the
nMOS or pMOS strip level. A level that crosses a track must not be used by that track in
the same row, and the track order below keeps it so.
"""

from asdec import template as T
from asdec.layout import Slice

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

    def lane(self, row, lane, net):
        y = self.slice.lane_via(row, lane, self.x(net))
        self.spans[net].append(self.slice.to_global(row, 0, y)[1])

    def level(self, row, band, net, x_to=None):
        """A via at the strip level of the band, with Metal1 to x_to."""
        s = self.slice
        x = self.x(net)
        y = s.geometry.n_level if band == "n" else s.geometry.p_level
        s.via1(row, x, y)
        if x_to is not None:
            s.strip_wire(row, x, band, x_to)
        self.spans[net].append(s.to_global(row, 0, y)[1])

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


# GATES
def inverter(s, tracks, row, x, gate_net, gate_lane, out_net):
    """Inverter with its drains facing the tracks, wired at both strip levels to out_net's track."""
    s.device("nmos", row, x, contact="top" if gate_lane == "L" else "none")
    s.device("pmos", row, x, contact="bottom" if gate_lane == "U" else "none")
    s.gate_bridge(row, x)
    drain = s.strip_x(x, -1)
    source = s.strip_x(x, +1)
    s.to_vss(row, source)
    s.to_vdd(row, source)
    tracks.level(row, "n", out_net, drain)
    tracks.level(row, "p", out_net, drain)
    return drain


def nor2(s, tracks, row, x, first, second, first_lane, out_net):
    """Static NOR2, the first input's pMOS at VDD; the output leaves at the row's middle."""
    second_lane = "U" if first_lane == "L" else "L"
    x2 = x + SHARED
    s.device("nmos", row, x, contact="top" if first_lane == "L" else "none", mirror=True)
    s.device("nmos", row, x2, contact="top" if second_lane == "L" else "none")
    s.device("pmos", row, x, contact="bottom" if first_lane == "U" else "none", mirror=True)
    s.device("pmos", row, x2, contact="bottom" if second_lane == "U" else "none", mirror=True)
    s.gate_bridge(row, x)
    s.gate_bridge(row, x2)

    s.to_vss(row, s.strip_x(x, -1))
    s.to_vss(row, s.strip_x(x2, +1))
    s.to_vdd(row, s.strip_x(x, -1))

    tracks.lane(row, first_lane, first)
    s.lane_wire(row, first_lane, tracks.x(first), x)
    tracks.lane(row, second_lane, second)
    s.lane_wire(row, second_lane, tracks.x(second), x2)

    output(s, row, s.strip_x(x, +1), s.strip_x(x2, +1), out_net)


def output(s, row, x_n, x_p, net):
    """Output from an nMOS strip at x_n and a pMOS strip at x_p to the right edge."""
    middle = T.PITCH / 2
    y_n = s.strip_via(row, x_n, "n")
    y_p = s.strip_via(row, x_p, "p")
    s.m2_vertical(row, x_n, y_n, middle)
    s.m2_vertical(row, x_p, middle, y_p)
    s.output(net, row, x_n)


def mixed_gate(s, tracks, row, x, control, pair_gate, propagate, out_net, entry_x, transmission):
    """One mixed-logic output: a lone nMOS at x and an nMOS and pMOS sharing a gate at x + 0.51.

    For a DVL gate the lone nMOS is a pull-down and the pMOS passes the propagate net.
    For a TGL gate the lone nMOS is the transmission gate's nMOS, the pair's nMOS the
    pull-down, and both pass devices take the propagate net on their left strips.
    """
    x2 = x + SHARED
    s.device("nmos", row, x, contact="top", mirror=not transmission)
    s.device("nmos", row, x2)
    s.device("pmos", row, x2, contact="bottom")
    s.gate_bridge(row, x2)

    tracks.lane(row, "L", control)
    s.lane_wire(row, "L", tracks.x(control), x)
    tracks.lane(row, "U", pair_gate)
    s.lane_wire(row, "U", tracks.x(pair_gate), x2)

    if not transmission:
        s.to_vss(row, s.strip_x(x, -1))
    s.to_vss(row, s.strip_x(x2, +1))

    # propagate net on the pMOS's left strip, and the lone nMOS's left strip for a TG
    p_left = s.strip_x(x2, -1)
    y_p = s.strip_via(row, p_left, "p")
    if entry_x is not None:
        s.via1(row, entry_x, y_p)
        tracks.level(row, "p", propagate, entry_x)
        s.m2_horizontal(row, y_p, entry_x, p_left)
    if transmission:
        n_left = s.strip_x(x, -1)
        y_n = s.strip_via(row, n_left, "n")
        s.m2_vertical(row, n_left, y_n, y_p)

    output(s, row, s.strip_x(x, +1), s.strip_x(x2, +1), out_net)


# SLICES
def dec2to4_cmos(device_dir):
    """asdec_dec2to4_cmos: two inverters and four NOR2 gates (20T)."""
    s = Slice("asdec_dec2to4_cmos", rows=4, width=5.76, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, {"A": 1, "B": 2, "AN": 3, "BN": 4}, pins={"A": "A", "B": "B"})
    x_inverter, x_gate = 3.12, 4.32

    inverter(s, tracks, 0, x_inverter, "A", "L", "AN")
    inverter(s, tracks, 2, x_inverter, "B", "U", "BN")
    nor2(s, tracks, 0, x_gate, "A", "B", "L", "D0")
    nor2(s, tracks, 1, x_gate, "A", "BN", "L", "D1")
    nor2(s, tracks, 2, x_gate, "AN", "B", "L", "D2")
    nor2(s, tracks, 3, x_gate, "AN", "BN", "L", "D3")

    tracks.draw()
    return s


def dec2to4_lp(device_dir):
    """asdec_dec2to4_lp: 2-4LP, DVL gates for D0 and D2 and TGL gates for D1 and D3 (14T)."""
    s = Slice("asdec_dec2to4_lp", rows=4, width=5.28, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, {"A": 1, "B": 2, "AN": 3}, pins={"A": "A", "B": "B"})
    # x_entry is where a propagate net climbs from Metal1 to Metal2, right of the tracks
    x_entry = T.track_x(4)
    x_inverter, x_gate = 2.64, 3.84

    # D0: AN passes, its inverter in the same row
    drain = inverter(s, tracks, 0, x_inverter, "A", "L", "AN")
    s.strip_via(0, drain, "p")
    mixed_gate(s, tracks, 0, x_gate, "A", "B", "AN", "D0", None, transmission=False)
    s.m2_horizontal(0, s.geometry.p_level, drain, s.strip_x(x_gate + SHARED, -1))

    mixed_gate(s, tracks, 1, x_gate, "AN", "A", "B", "D1", x_entry, transmission=True)
    mixed_gate(s, tracks, 2, x_gate, "AN", "B", "A", "D2", x_entry, transmission=False)
    mixed_gate(s, tracks, 3, x_gate, "A", "AN", "B", "D3", x_entry, transmission=True)

    tracks.draw()
    return s


SLICES = {
    "asdec_dec2to4_cmos": dec2to4_cmos,
    "asdec_dec2to4_lp": dec2to4_lp,
}
