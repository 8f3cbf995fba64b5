"""Cells of the release and the device counts the plan gives them."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    function: str
    nmos: int | None = None
    pmos: int | None = None
    total: int | None = None
    # input and inverted-input track nets, held to the coupling limit
    tracks: tuple[str, ...] = ()
    # Liberty function of each output, and the outputs reached through a pass path
    outputs: tuple[tuple[str, str], ...] = ()
    passed: tuple[str, ...] = ()
    # Liberty three_state condition of each three-state output
    three_state: tuple[tuple[str, str], ...] = ()
    # the specification's swing as the highest low and the lowest high level, in VDD; an output
    # held to a reduced swing has no arcs in Liberty, only a direction
    swing: tuple[float, float] = (0.1, 0.9)
    # the columns are judged by their own bench and carry no Liberty
    liberty: bool = True

    def __post_init__(self):
        if self.total is None:
            object.__setattr__(self, "total", self.nmos + self.pmos)


DECODE = (("D0", "!A & !B"), ("D1", "!A & B"), ("D2", "A & !B"), ("D3", "A & B"))
DECODE_INVERTED = (("I0", "A | B"), ("I1", "A | !B"), ("I2", "!A | B"), ("I3", "!A | !B"))


def minterms(inputs, prefix):
    """Output k selected for k read from the inputs, the first the most significant."""
    count = len(inputs)
    found = []
    for k in range(2 ** count):
        levels = [(k >> (count - 1 - bit)) & 1 for bit in range(count)]
        found.append((f"{prefix}{k}", " & ".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))))
    return tuple(found)


DECODE_4TO16 = minterms(("A", "B", "C", "D"), "D")
MUX = "(A0 & !S) | (A1 & S)"
DEMUX = (("Y0", "A & !S"), ("Y1", "A & S"))

CELLS = {
    # SLICES
    "asdec_dec2to4_cmos": Cell("2-4 line decoder, static CMOS NOR2", 10, 10,
                               tracks=("A", "B", "AN", "BN"), outputs=DECODE),
    "asdec_dec2to4_cmos_inv": Cell("inverting 2-4 line decoder, static CMOS NAND2", 10, 10,
                                   tracks=("A", "B", "AN", "BN"), outputs=DECODE_INVERTED),
    "asdec_dec2to4_lp": Cell("2-4 line decoder, mixed logic 2-4LP", 9, 5,
                             tracks=("A", "B", "AN"), outputs=DECODE,
                             passed=("D0", "D1", "D2", "D3")),
    "asdec_dec2to4_hp": Cell("2-4 line decoder, mixed logic 2-4HP", 9, 6,
                             tracks=("A", "B", "AN"), outputs=DECODE,
                             passed=("D1", "D2", "D3")),
    "asdec_dec2to4_lpi": Cell("inverting 2-4 line decoder, mixed logic 2-4LPI", 5, 9,
                              tracks=("A", "B", "AN"), outputs=DECODE_INVERTED,
                              passed=("I0", "I1", "I2", "I3")),
    "asdec_dec2to4_hpi": Cell("inverting 2-4 line decoder, mixed logic 2-4HPI", 6, 9,
                              tracks=("A", "B", "AN"), outputs=DECODE_INVERTED,
                              passed=("I0", "I1", "I2")),
    "asdec_postdec_nor2": Cell("postdecoder NOR2", 2, 2, tracks=("A", "B"), outputs=(("Y", "!(A | B)"),)),
    "asdec_postdec_nand2": Cell("postdecoder NAND2", 2, 2, tracks=("A", "B"), outputs=(("Y", "!(A & B)"),)),
    "asdec_mux2_tg": Cell("2-1 multiplexer, transmission gates", 3, 3, tracks=("S", "A0", "A1", "SN"),
                          outputs=(("Y", MUX),), passed=("Y",)),
    "asdec_demux2_pt": Cell("1-2 demultiplexer, pass transistors", 5, 1, tracks=("A", "S", "SN"),
                            outputs=DEMUX, passed=("Y0", "Y1"), swing=(0.1, 0.55)),
    "asdec_demux2_cmos": Cell("1-2 demultiplexer, static CMOS", 7, 7, tracks=("A", "S", "SN"),
                              outputs=DEMUX),
    "asdec_linedrv_tri": Cell("tristate line driver", 6, 6, tracks=("A", "OE", "OEN", "PG"), outputs=(("Z", "A"),),
                              three_state=(("Z", "!OE"),)),

    # COLUMNS, planned as totals only
    "asdec_dec4to16_lp": Cell("4-16 line decoder, mixed logic 4-16LP", total=92, outputs=DECODE_4TO16,
                            liberty=False),
    "asdec_dec4to16_hp": Cell("4-16 line decoder, mixed logic 4-16HP", total=94, outputs=DECODE_4TO16,
                            liberty=False),
    "asdec_dec4to16_cmos": Cell("4-16 line decoder, static CMOS", total=104, outputs=DECODE_4TO16,
                              liberty=False),
}

# KIT CELLS, characterised only to compare our method with the kit's Liberty
KIT_CELLS = {
    "sg13g2_inv_1": Cell("kit inverter", 1, 1, outputs=(("Y", "!A"),)),
    "sg13g2_nor2_1": Cell("kit NOR2", 2, 2, outputs=(("Y", "!(A | B)"),)),
    "sg13g2_mux2_1": Cell("kit 2-1 multiplexer", 6, 6, outputs=(("X", MUX),)),
    "sg13g2_ebufn_2": Cell("kit tristate buffer", 4, 4, outputs=(("Z", "A"),), three_state=(("Z", "TE_B"),)),
}

# KIT-CELL BLOCKS on our template, benched beside the slices they stand for
KIT_BLOCKS = {
    "kit_dec2to4_nor": Cell("kit-cell equivalent of asdec_dec2to4_cmos", 10, 10, outputs=DECODE),
    "kit_dec2to4_nand": Cell("kit-cell equivalent of asdec_dec2to4_cmos_inv", 10, 10,
                             outputs=DECODE_INVERTED),
    "kit_nor2": Cell("kit-cell equivalent of asdec_postdec_nor2", 2, 2, outputs=(("Y", "!(A | B)"),)),
    "kit_nand2": Cell("kit-cell equivalent of asdec_postdec_nand2", 2, 2, outputs=(("Y", "!(A & B)"),)),
    "kit_mux2": Cell("kit-cell equivalent of asdec_mux2_tg", 6, 6, outputs=(("Y", MUX),)),
    # sg13g2_ebufn_2 is enabled by TE_B low; its bench drives TE_B with the complement of OE
    "kit_ebufn2": Cell("kit-cell equivalent of asdec_linedrv_tri", 4, 4, outputs=(("Z", "A"),),
                       three_state=(("Z", "TE_B"),)),
    "kit_demux2": Cell("kit-cell equivalent of both demultiplexers", 7, 7, outputs=DEMUX),
}
