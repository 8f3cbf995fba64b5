import tomllib
from pathlib import Path

import numpy as np
import pytest

from asdec.bench import paper
from asdec.bench.common import BenchError, Setting
from asdec.characterise.decks import Corner
from asdec.characterise.ngspice import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paper"
VDD = 1.2
CELL = "asdec_dec2to4_lp"
INPUT_DELAY = 40e-12
OUTPUT_DELAY = 90e-12
RAMP = 20e-12
SAMPLE = 2e-12


def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "asdec.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def ramps(levels, delay, vdd=VDD):
    """Times and levels of a signal that moves to levels[k] at the start of step k plus delay."""
    t = np.arange(0, len(levels) * paper.STEP + SAMPLE / 2, SAMPLE)
    v = np.full_like(t, levels[0] * vdd)
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = paper.starts([None] * len(levels))[k] + delay
            ramp = np.clip((t - start) / RAMP, 0, 1)
            after = t >= start
            v[after] = (levels[k - 1] + (levels[k] - levels[k - 1]) * ramp[after]) * vdd
    return t, v


@pytest.fixture
def ideal():
    """The waveform of a perfect decoder: inputs after INPUT_DELAY, outputs after OUTPUT_DELAY."""
    found = paper.Names(["A", "B"], ["D0", "D1", "D2", "D3"])
    states = paper.sequence(found.inputs)
    wanted = paper.expected(CELL, states)
    wave = {}
    for pin in found.inputs:
        wave["time"], wave[pin.lower()] = ramps([state[pin] for state in states], INPUT_DELAY)
    for output in found.outputs:
        _, wave[output.lower()] = ramps(wanted[output], OUTPUT_DELAY)
    return wave, found, states, wanted


# SEQUENCE

@pytest.mark.parametrize("inputs", [["A", "B"], ["A0", "A1", "S"], ["A", "B", "C", "D"]])
def test_sequence_holds_every_transition_once(inputs):
    states = paper.sequence(inputs)
    numbers = [sum(state[pin] << (len(inputs) - 1 - k) for k, pin in enumerate(inputs)) for state in states]
    pairs = list(zip(numbers, numbers[1:]))
    assert len(pairs) == 4 ** len(inputs)
    assert len(set(pairs)) == len(pairs)


def test_first_input_is_the_most_significant_bit():
    states = paper.sequence(["A", "B"])
    assert [(state["A"], state["B"]) for state in states[:4]] == [(0, 0), (0, 0), (0, 1), (0, 0)]


def test_expected_levels_decode():
    states = [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    wanted = paper.expected(CELL, states)
    assert [wanted[output] for output in ("D0", "D1", "D2", "D3")] == [[0, 0], [1, 0], [0, 1], [0, 0]]


# MEASURES ON AN IDEAL WAVEFORM

def test_ideal_decoder_has_no_error_and_full_swing(ideal):
    wave, found, states, wanted = ideal
    levels = paper.samples(wave, found, states, VDD)
    assert paper.decode_errors(levels, wanted) == 0
    assert paper.swing(levels, wanted) == (0.0, 1.0)


def test_every_delay_is_measured_from_its_input(ideal):
    wave, found, states, wanted = ideal
    delays, missed = paper.transitions(wave, found, states, wanted, VDD)
    assert not missed
    assert len(delays) == 2 * sum(1 for k in range(1, len(states)) if states[k] != states[k - 1])
    assert [value for value, _ in delays] == pytest.approx([OUTPUT_DELAY - INPUT_DELAY] * len(delays), abs=1e-13)


def test_planted_decode_error_is_counted(ideal):
    wave, found, states, wanted = ideal
    # D1 sticks high through the step after its first rise
    first = next(k for k in range(len(states)) if wanted["D1"][k])
    held = list(wanted["D1"])
    held[first + 1] = 1
    _, wave["d1"] = ramps(held, OUTPUT_DELAY)
    levels = paper.samples(wave, found, states, VDD)
    assert paper.decode_errors(levels, wanted) == 1
    _, missed = paper.transitions(wave, found, states, wanted, VDD)
    assert missed == [f"step {first + 1} D1 fall"]


@pytest.mark.parametrize("offset, inside", [(-1e-3, True), (1e-3, False)])
def test_low_level_one_millivolt_either_side_of_the_limit(ideal, offset, inside):
    wave, found, states, wanted = ideal
    limit = spec_row("lp_swing_low")["max"]
    last = paper.starts(states)[-1]
    low = wave["d1"] < VDD / 2
    wave["d1"] = np.where((wave["time"] > last) & low, limit * VDD + offset, wave["d1"])
    assert not wanted["D1"][-1]
    low_level, _ = paper.swing(paper.samples(wave, found, states, VDD), wanted)
    assert (low_level <= limit) is inside


@pytest.mark.parametrize("offset, inside", [(1e-3, True), (-1e-3, False)])
def test_high_level_one_millivolt_either_side_of_the_limit(ideal, offset, inside):
    wave, found, states, wanted = ideal
    limit = spec_row("lp_swing_high")["min"]
    last = paper.starts(states)[-1]
    high = wave["d0"] > VDD / 2
    wave["d0"] = np.where((wave["time"] > last) & high, limit * VDD + offset, wave["d0"])
    assert wanted["D0"][-1]
    _, high_level = paper.swing(paper.samples(wave, found, states, VDD), wanted)
    assert (high_level >= limit) is inside


def test_delay_counts_from_the_later_of_two_inputs(ideal):
    wave, found, states, wanted = ideal
    # B late by 30 ps wherever A and B change together
    _, late = ramps([state["B"] for state in states], INPUT_DELAY + 30e-12)
    both = [k for k in range(1, len(states)) if all(states[k][p] != states[k - 1][p] for p in ("A", "B"))]
    assert both
    for k in both:
        start = paper.starts(states)[k]
        inside = (wave["time"] >= start) & (wave["time"] < start + paper.STEP)
        wave["b"][inside] = late[inside]
    delays, _ = paper.transitions(wave, found, states, wanted, VDD)
    together = [value for value, label in delays if int(label.split()[1]) in both]
    assert together == pytest.approx([OUTPUT_DELAY - INPUT_DELAY - 30e-12] * len(together), abs=1e-13)


@pytest.mark.parametrize("order", [[(50e-12, "first"), (80e-12, "second")],
                                   [(80e-12, "second"), (50e-12, "first")]])
def test_worst_delay_in_either_order(order):
    assert paper.worst_delay(order) == (80e-12, "second")


def test_no_delay_fails():
    with pytest.raises(BenchError):
        paper.worst_delay([])


# ENERGY

def test_energy_of_a_steady_current():
    t = np.linspace(0, 40e-9, 401)
    wave = {"time": t, "slice": np.full_like(t, -1e-6)}
    assert paper.energy(wave, "slice", VDD, 2e-9, 34e-9) == pytest.approx(VDD * 1e-6 * 32e-9)


def test_power_delay_product():
    result = paper.Result(100e-12, "", 10e-6, 0, 0, 0, 0, 0, 1, [])
    assert result.pdp == pytest.approx(1e-15)


# WAVEFORM FILES

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        paper.read_wrdata(tmp_path / "paper.txt", ["a"])


def test_garbled_waveform_fails():
    with pytest.raises(CharacteriseError):
        paper.read_wrdata(CASES / "garbled.txt", ["a", "b"])


def test_missing_port_fails():
    with pytest.raises(BenchError):
        paper.names(CELL, CASES / "no_d3.spice")


# HAND CHECKS

@pytest.mark.parametrize("measured, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_agreement_just_either_side_of_the_tolerance(measured, inside):
    from asdec.bench.check_paper import agrees
    assert agrees(measured, 1.0, 0.10) is inside


def test_step_energy_needs_the_step():
    from asdec.bench.check_paper import step_energy
    states = [{"A": 0, "B": 0}, {"A": 1, "B": 1}]
    with pytest.raises(BenchError):
        step_energy({}, states, VDD, {"A": 0, "B": 0}, {"A": 0, "B": 1})


def test_bench_inverter_width_is_the_search_result(tmp_path):
    from asdec.bench.inverter import search
    from asdec.characterise.decks import corners
    corner = corners(ROOT / "signoff" / "asdec.limits.toml")["typ_1p20V_25C"]
    assert search(corner, tmp_path) == paper.BUFFER_WP


def test_bench_outside_signoff_fails(monkeypatch):
    from asdec.bench.__main__ import main
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["paper", CELL]) == 1


@pytest.mark.parametrize("inputs, step", [(["A", "B"], paper.MAX_STEP), (["A0", "A1", "S"], paper.MIDDLE_MAX_STEP),
                                          (["A", "B", "C", "D"], paper.LONG_MAX_STEP)])
def test_longest_step_of_each_sequence(inputs, step, tmp_path):
    netlist = tmp_path / "cell.spice"
    cell = {2: "asdec_dec2to4_lp", 3: "asdec_mux2_tg", 4: "asdec_dec4to16_lp"}[len(inputs)]
    outputs = [name for name, _ in paper.cell_entry(cell).outputs]
    netlist.write_text(f".subckt {cell} {' '.join(inputs + outputs)} VDD VSS\n.ends\n")
    setting = Setting(cell, Corner("typ", "tt", 1.2, 25), tmp_path / "header.spice", netlist, tmp_path)
    text, _ = paper.deck(setting, paper.sequence(inputs))
    assert f"0 {step:g}\n" in text


@pytest.mark.parametrize("transitions, step", [(16, 5e-12), (17, 10e-12), (64, 10e-12), (65, 20e-12), (256, 20e-12)])
def test_longest_step_just_either_side_of_each_bound(transitions, step):
    assert paper.longest_step(transitions) == step


# MULTIPLEXER

def test_mux_levels_follow_select():
    states = [{"A0": 1, "A1": 0, "S": 0}, {"A0": 1, "A1": 0, "S": 1}]
    assert paper.expected("asdec_mux2_tg", states) == {"Y": [1, 0]}


# THREE-STATE OUTPUTS

DRIVER = "asdec_linedrv_tri"
KIT_DRIVER = "kit_ebufn2"


def subckt(tmp_path, cell, ports):
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(f".subckt {cell} {' '.join(ports)}\n.ends\n")
    return netlist


@pytest.fixture
def floating_driver():
    """An ideal driver: A and OE after INPUT_DELAY, Z after OUTPUT_DELAY wherever OE is high,
    and holding its last level wherever OE is low, from a start at VDD."""
    found = paper.Names(["A", "OE"], ["Z"])
    states = paper.sequence(found.inputs)
    wanted = paper.expected(DRIVER, states, found)
    held, last = [], 1
    for level in wanted["Z"]:
        last = last if level == paper.FLOATING else level
        held.append(last)
    wave = {}
    for pin in found.inputs:
        wave["time"], wave[pin.lower()] = ramps([state[pin] for state in states], INPUT_DELAY)
    _, wave["z"] = ramps(held, OUTPUT_DELAY)
    return wave, found, states, wanted


def test_driver_floats_while_oe_is_low():
    states = [{"A": 1, "OE": 1}, {"A": 1, "OE": 0}, {"A": 0, "OE": 1}, {"A": 0, "OE": 0}]
    assert paper.expected(DRIVER, states) == {"Z": [1, paper.FLOATING, 0, paper.FLOATING]}


def test_kit_driver_takes_the_complement_of_oe(tmp_path):
    found, _ = paper.names(KIT_DRIVER, subckt(tmp_path, KIT_DRIVER, ["A", "TE_B", "Z", "VDD", "VSS"]))
    assert found.inputs == ["A", "OE"]
    assert found.pins == ["A", "TE_B"]
    assert found.levels({"A": 1, "OE": 1}) == {"A": 1, "TE_B": 0}
    states = [{"A": 1, "OE": 1}, {"A": 1, "OE": 0}]
    assert paper.expected(KIT_DRIVER, states, found) == {"Z": [1, paper.FLOATING]}


def test_kit_driver_deck_drives_te_b_inverted(tmp_path):
    netlist = subckt(tmp_path, KIT_DRIVER, ["A", "TE_B", "Z", "VDD", "VSS"])
    setting = Setting(KIT_DRIVER, Corner("typ", "tt", VDD, 25), tmp_path / "header.spice", netlist, tmp_path)
    found, _ = paper.names(KIT_DRIVER, netlist)
    states = paper.sequence(found.inputs)
    text, labels = paper.deck(setting, states)
    source = next(line for line in text.splitlines() if line.startswith("vsource_te_b"))
    assert source.split("pwl(")[1].split()[1] == f"{(1 - states[0]['OE']) * VDD:g}"
    assert "te_b" in labels and "oe" not in labels


def test_line_load_on_three_state_outputs_only():
    assert paper.loads(DRIVER, ["Z"]) == {"Z": paper.LINE_LOAD}
    assert paper.loads("asdec_mux2_tg", ["Y"]) == {"Y": paper.LOAD}
    assert paper.loads(DRIVER, ["Z"], 0) == {"Z": 0}


def test_complement_of_a_missing_pin_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(paper.COMPLEMENTS, KIT_DRIVER, {"EN": "OE"})
    with pytest.raises(BenchError, match="no input EN"):
        paper.names(KIT_DRIVER, subckt(tmp_path, KIT_DRIVER, ["A", "TE_B", "Z", "VDD", "VSS"]))


def test_floating_samples_are_not_judged(floating_driver):
    wave, found, states, wanted = floating_driver
    # Z floats at mid-rail wherever OE is low, which would be an error and a poor swing if judged
    for k, level in enumerate(wanted["Z"]):
        if level == paper.FLOATING:
            start = paper.starts(states)[k]
            inside = (wave["time"] > start + OUTPUT_DELAY + RAMP) & (wave["time"] <= start + paper.STEP)
            wave["z"][inside] = 0.5 * VDD
    levels = paper.samples(wave, found, states, VDD)
    assert paper.decode_errors(levels, wanted) == 0
    assert paper.swing(levels, wanted) == (0.0, 1.0)
    assert paper.driven_steps(wanted) == {"Z": 8}


@pytest.mark.parametrize("level", [None, 0.5, "x"])
def test_driven_step_without_a_level_fails(floating_driver, level):
    wave, found, states, wanted = floating_driver
    driven = next(k for k, value in enumerate(wanted["Z"]) if value != paper.FLOATING)
    wanted["Z"][driven] = level
    levels = paper.samples(wave, found, states, VDD)
    with pytest.raises(BenchError, match=f"step {driven}: Z is driven"):
        paper.decode_errors(levels, wanted)
    with pytest.raises(BenchError, match=f"step {driven}: Z is driven"):
        paper.swing(levels, wanted)


def test_delays_of_a_three_state_output(floating_driver):
    wave, found, states, wanted = floating_driver
    delays, missed = paper.transitions(wave, found, states, wanted, VDD)
    assert not missed
    assert [value for value, _ in delays] == pytest.approx([OUTPUT_DELAY - INPUT_DELAY] * len(delays), abs=1e-13)
    labels = [label for _, label in delays]
    # Z starts high and is first enabled low; it next floats low and is enabled high
    assert labels[:2] == ["step 2 Z fall on enable", "step 6 Z rise on enable"]
    # an enabling step in which Z already holds its new level, and every release, give none
    for k in range(1, len(states)):
        if wanted["Z"][k] == paper.FLOATING:
            assert not any(label.startswith(f"step {k} ") for label in labels)
    assert len(delays) == 4


def test_kit_driver_delay_counts_from_te_b(floating_driver):
    wave, found, states, wanted = floating_driver
    kit = paper.Names(["A", "OE"], ["Z"], {"TE_B": "OE"})
    # TE_B crosses 30 ps after OE would have
    _, wave["te_b"] = ramps([1 - state["OE"] for state in states], INPUT_DELAY + 30e-12)
    del wave["oe"]
    delays, _ = paper.transitions(wave, kit, states, wanted, VDD)
    enabled = [value for value, label in delays if label.endswith("on enable")]
    assert enabled == pytest.approx([OUTPUT_DELAY - INPUT_DELAY - 30e-12] * 2, abs=1e-13)


def test_driver_that_stays_floating_is_missed_and_an_error(floating_driver):
    wave, found, states, wanted = floating_driver
    # Z keeps the high level it floated at through the enabling step that drives it low
    first = wanted["Z"].index(0)
    start = paper.starts(states)[first]
    inside = (wave["time"] >= start) & (wave["time"] <= start + paper.STEP)
    wave["z"][inside] = VDD
    _, missed = paper.transitions(wave, found, states, wanted, VDD)
    assert missed == [f"step {first} Z fall on enable"]
    assert paper.decode_errors(paper.samples(wave, found, states, VDD), wanted) == 1


# DEMULTIPLEXERS

DEMUX = "asdec_demux2_pt"
# the high level of the ideal pass-transistor demultiplexer below, in VDD
DEMUX_HIGH = 0.65


@pytest.fixture
def reduced_demux():
    """An ideal pass-transistor demultiplexer: outputs after OUTPUT_DELAY, high at DEMUX_HIGH."""
    found = paper.Names(["A", "S"], ["Y0", "Y1"])
    states = paper.sequence(found.inputs)
    wanted = paper.expected(DEMUX, states)
    wave = {}
    for pin in found.inputs:
        wave["time"], wave[pin.lower()] = ramps([state[pin] for state in states], INPUT_DELAY)
    for output in found.outputs:
        _, wave[output.lower()] = ramps([level * DEMUX_HIGH for level in wanted[output]], OUTPUT_DELAY)
    return wave, found, states, wanted


def hold(wave, states, output, step, fraction):
    """The output moved to fraction of VDD over the second half of a step."""
    start = paper.starts(states)[step]
    inside = (wave["time"] > start + paper.STEP / 2) & (wave["time"] <= start + paper.STEP)
    wave[output.lower()] = np.where(inside, fraction * VDD, wave[output.lower()])


def last_high(wanted, output):
    return max(k for k, level in enumerate(wanted[output]) if level)


def test_demux_levels_follow_select():
    states = [{"A": 1, "S": 0}, {"A": 1, "S": 1}, {"A": 0, "S": 1}]
    assert paper.expected(DEMUX, states) == {"Y0": [1, 0, 0], "Y1": [0, 1, 0]}


def test_only_the_pass_transistor_demux_has_a_reduced_swing():
    assert paper.reduced_swing(DEMUX) == (0.1, 0.55)
    for cell in ("asdec_demux2_cmos", "kit_demux2", "asdec_mux2_tg", CELL):
        assert paper.reduced_swing(cell) is None


def test_garbled_stated_swing_fails(monkeypatch):
    from asdec.cells import CELLS, Cell
    monkeypatch.setitem(CELLS, DEMUX, Cell("1-2 demultiplexer", 5, 1, outputs=paper.cell_entry(DEMUX).outputs,
                                           swing=(0.6, 0.5)))
    with pytest.raises(BenchError, match="stated swing"):
        paper.reduced_swing(DEMUX)


def test_reduced_demux_has_no_error_at_its_own_swing(reduced_demux):
    wave, found, states, wanted = reduced_demux
    levels = paper.samples(wave, found, states, VDD)
    assert paper.decode_errors(levels, wanted, paper.reduced_swing(DEMUX)) == 0
    assert paper.swing(levels, wanted) == pytest.approx((0.0, DEMUX_HIGH))


@pytest.mark.parametrize("offset, errors", [(1e-3, 0), (-1e-3, 1)])
def test_demux_high_one_millivolt_either_side_of_its_bound(reduced_demux, offset, errors):
    wave, found, states, wanted = reduced_demux
    hold(wave, states, "Y1", last_high(wanted, "Y1"), 0.55 + offset / VDD)
    levels = paper.samples(wave, found, states, VDD)
    assert paper.decode_errors(levels, wanted, paper.reduced_swing(DEMUX)) == errors
    # above half VDD either way, so the full-swing rule counts nothing
    assert paper.decode_errors(levels, wanted) == 0


@pytest.mark.parametrize("level, errors", [(0.1 - 1e-3, 0), (0.1 + 1e-3, 1), (-0.1 + 1e-3, 0), (-0.1 - 1e-3, 1)])
def test_demux_low_either_side_of_its_bound_on_both_sides_of_vss(reduced_demux, level, errors):
    wave, found, states, wanted = reduced_demux
    assert not wanted["Y0"][-1]
    hold(wave, states, "Y0", len(states) - 1, level)
    levels = paper.samples(wave, found, states, VDD)
    assert paper.decode_errors(levels, wanted, paper.reduced_swing(DEMUX)) == errors


@pytest.mark.parametrize("lowered, kept", [("Y0", "Y1"), ("Y1", "Y0")])
def test_each_output_swing_is_its_own(reduced_demux, lowered, kept):
    wave, found, states, wanted = reduced_demux
    hold(wave, states, lowered, last_high(wanted, lowered), 0.6)
    levels = paper.samples(wave, found, states, VDD)
    swings = paper.output_swings(levels, wanted)
    assert swings[lowered][1] == pytest.approx(0.6)
    assert swings[kept][1] == pytest.approx(DEMUX_HIGH)
    assert paper.swing(levels, wanted)[1] == pytest.approx(0.6)


def test_output_never_high_fails():
    wanted = {"Y0": [0, 0, 0], "Y1": [0, 1, 0]}
    with pytest.raises(BenchError, match="Y0"):
        paper.output_swings({"Y0": [0.0, 0.0, 0.0], "Y1": [0.0, 0.6, 0.0]}, wanted)


def test_demux_delay_ends_half_way_along_its_own_step(reduced_demux):
    wave, found, states, wanted = reduced_demux
    levels = paper.samples(wave, found, states, VDD)
    own, missed = paper.transitions(wave, found, states, wanted, VDD, levels)
    assert not missed
    assert [value for value, _ in own] == pytest.approx([OUTPUT_DELAY - INPUT_DELAY] * len(own), abs=1e-13)
    # at VDD/2 a rise ends later and a fall earlier, by the part of the ramp between the two levels
    shift = RAMP * (0.5 / DEMUX_HIGH - 0.5)
    by_half, _ = paper.transitions(wave, found, states, wanted, VDD)
    for (half, label), (ours, _) in zip(by_half, own):
        assert half - ours == pytest.approx(shift if "rise" in label else -shift, abs=1e-13)


def fake_result(bounds):
    return paper.Result(60e-12, "step 14 Y1 rise", 3e-6, 1e-13, 2e-14, 8e-14, 0, 1e-7, 0.649, [],
                        swings={"Y0": (1e-7, 0.650), "Y1": (2e-7, 0.649)}, bounds=bounds)


def test_demux_prints_each_output_swing(monkeypatch, capsys):
    monkeypatch.setattr(paper, "bench", lambda setting: fake_result((0.1, 0.55)))
    paper.main(Setting(DEMUX, Corner("typ", "tt", VDD, 25), Path("h"), Path("n"), Path("f")))
    printed = capsys.readouterr().out
    for name in ("swing_y0_low = 1e-07", "swing_y0_high = 0.65", "swing_y1_low = 2e-07", "swing_y1_high = 0.649"):
        assert name in printed
    assert "swing_high = 0.649" in printed


def test_full_swing_cells_print_no_output_swings(monkeypatch, capsys):
    monkeypatch.setattr(paper, "bench", lambda setting: fake_result(None))
    paper.main(Setting("asdec_demux2_cmos", Corner("typ", "tt", VDD, 25), Path("h"), Path("n"), Path("f")))
    printed = capsys.readouterr().out
    assert "swing_y0" not in printed and "reduced swing" not in printed
    assert [line.split(" = ")[0] for line in printed.splitlines() if " = " in line] == [
        "delay_ps", "power_uW", "pdp_fJ", "energy_fJ", "supply_fJ", "pins_fJ", "errors", "swing_low", "swing_high"]
