"""The postdecoder slices: one static gate in one row, the output at the right edge."""

from asdec.slices.decoders import SHARED, Tracks, lane_gate, static_gate
from asdec.layout import Slice

# The output's Metal2 starts 0.155 um right of the first gate, so the gate sits a Metal2 space
# right of the B track. B takes lane L, because a lane-U via pad under the B track would lie
# closer than the Metal1 space to the pMOS supply strip below it.
POSTDECODER_TRACKS = {"A": 1, "B": 2}
POSTDECODER_GATE = 1.38
# the pins run most of the row, for the Metal3 jumpers of a column, clear of the rails by the
# Metal2 edge margin and more
PIN_SPAN = (0.40, 3.38)


def postdecoder(name, nand, device_dir):
    s = Slice(name, rows=1, width=2.40, device_dir=device_dir)
    s.frame()
    tracks = Tracks(s, POSTDECODER_TRACKS, pins={"A": "A", "B": "B"})

    x_n, x_p = static_gate(s, 0, POSTDECODER_GATE, nand)
    lane_gate(s, tracks, 0, "B", POSTDECODER_GATE, "L")
    # the short lane-L wire grows left for the Metal1 area rule
    s.lane_wire(0, "L", tracks.x("B") - 0.15, tracks.x("B"))
    lane_gate(s, tracks, 0, "A", POSTDECODER_GATE + SHARED, "U")
    s.output("Y", 0, x_n, x_p)

    tracks.draw(least=PIN_SPAN)
    return s


def postdec_nor2(device_dir):
    """asdec_postdec_nor2: Y = !(A | B), 4T."""
    return postdecoder("asdec_postdec_nor2", False, device_dir)


def postdec_nand2(device_dir):
    """asdec_postdec_nand2: Y = !(A & B), 4T."""
    return postdecoder("asdec_postdec_nand2", True, device_dir)


SLICES = {
    "asdec_postdec_nor2": postdec_nor2,
    "asdec_postdec_nand2": postdec_nand2,
}
