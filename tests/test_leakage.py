import io
from pathlib import Path

import numpy as np
import pytest

from asdec.bench import check_leakage, leakage
from asdec.bench.common import BenchError, own_setting
from asdec.characterise.decks import Corner
from asdec.characterise.ngspice import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "leakage"
LIMITS = ROOT / "signoff" / "asdec.limits.toml"
PERIPHERY = ROOT / "signoff" / "periphery.limits.toml"
NOR2 = "sg13g2_nor2_1"
MUX = "asdec_mux2_tg"
DRIVER = "asdec_linedrv_tri"
STATES = [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1))]
VDD = 1.2
PICO = 1e-12


def result(state, dc, half, quarter):
    return leakage.Result(state, dc * PICO, half * PICO, quarter * PICO)


def write_wave(path, time, columns):
    """A file as wrdata writes it: a time and a value column for each vector."""
    rows = [" ".join(f"{time[k]:.12e} {column[k]:.12e}" for column in columns)
            for k in range(len(time))]
    Path(path).write_text("\n".join(rows) + "\n")


def sequence_wave(path, hold, stuck=None):
    """Inputs that walk STATES as the bench's deck drives them, with VDD drawing 100 pA."""
    # ngspice's breakpoints put a sample on each corner of an edge
    edges = [leakage.LEAD + index * hold + shift
             for index in range(len(STATES)) for shift in (0, leakage.EDGE)]
    stop = leakage.LEAD + len(STATES) * hold + leakage.TAIL
    time = np.union1d(np.linspace(0, stop, 4001), edges)
    inputs = []
    for index, pin in enumerate(["A", "B"]):
        levels = [state[index][1] for state in STATES]
        values = [float(word) for word in leakage.waveform(levels, VDD, hold).split()]
        level = np.interp(time, values[0::2], values[1::2])
        if pin == stuck:
            level = np.full_like(time, levels[-1] * VDD)
        inputs.append(level)
    supply = np.full_like(time, -100 * PICO)
    zero = np.zeros_like(time)
    write_wave(path, time, [supply, zero, zero] + inputs)


# DEFINITION

def test_low_input_current_is_not_subtracted():
    # A is low and sinks 40 pA that came from VDD, B is high and gives 10 pA
    currents = {"vdd": -100 * PICO, "vin_a": 40 * PICO, "vin_b": -10 * PICO}
    assert leakage.drawn(currents, (("A", 0), ("B", 1))) == pytest.approx(110 * PICO)


def test_high_inputs_add_to_vdd():
    currents = {"vdd": -100 * PICO, "vin_a": -30 * PICO, "vin_b": -10 * PICO}
    assert leakage.drawn(currents, (("A", 1), ("B", 1))) == pytest.approx(140 * PICO)


# SETTLING AND AGREEMENT

@pytest.mark.parametrize("quarter", [101.01, 98.99])
def test_settling_just_past_the_limit_fails(quarter):
    results = [result(STATES[0], 100, 100, 100), result(STATES[1], 100, 100, quarter)]
    with pytest.raises(BenchError, match="01 by 1.01%"):
        leakage.check_settled(results)


@pytest.mark.parametrize("quarter", [100.99, 99.01])
def test_settling_just_inside_the_limit_passes(quarter):
    leakage.check_settled([result(STATES[0], 100, 100, 100), result(STATES[1], 100, 100, quarter)])


@pytest.mark.parametrize("order", [1, -1])
def test_settling_figure_is_the_greatest(order):
    results = [result(STATES[0], 100, 100, 100.5), result(STATES[1], 100, 100, 100.2)][::order]
    assert dict(leakage.figures(results))["settling_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_figure_is_the_greatest(order):
    results = [result(STATES[0], 100, 103, 103), result(STATES[1], 200, 198, 198)][::order]
    assert dict(leakage.figures(results))["agreement_pct"] == pytest.approx(3)


def test_figure_names_follow_input_order():
    results = [result(state, 100, 100, 100) for state in STATES]
    names = [name for name, _ in leakage.figures(results)]
    assert names[:4] == ["leakage_00_pA", "leakage_01_pA", "leakage_10_pA", "leakage_11_pA"]
    assert names[4:] == ["transient_00_pA", "transient_01_pA", "transient_10_pA",
                         "transient_11_pA", "settling_pct", "agreement_pct"]


@pytest.mark.parametrize("dc, half", [(0, 100), (100, 0), (-5, 100)])
def test_leakage_not_above_zero_fails(dc, half):
    with pytest.raises(BenchError, match="not above zero"):
        leakage.figures([result(STATES[0], dc, half, half)])


def test_averages_of_a_ramp():
    time = np.linspace(0, 1e-3, 1001)
    current = 1e-12 + 1e-6 * time
    half, quarter = leakage.averages(time, current, 1e-3, 1e-3)
    assert half == pytest.approx(1e-12 + 1e-6 * 0.75e-3)
    assert quarter == pytest.approx(1e-12 + 1e-6 * 0.875e-3)


def test_main_prints_every_figure_then_fails_unsettled(monkeypatch):
    results = [result(STATES[0], 100, 100, 100), result(STATES[1], 100, 100, 102)]
    monkeypatch.setattr(leakage, "measure_cell", lambda setting: results)
    out = io.StringIO()
    monkeypatch.setattr("sys.stdout", out)
    with pytest.raises(BenchError, match="state 01"):
        leakage.main(None)
    assert "settling_pct = 2" in out.getvalue()
    assert "agreement_pct = 0" in out.getvalue()


# SEQUENCE

def test_states_of_the_new_cells():
    assert [leakage.bits(state) for state in leakage.sequence(MUX)] == [f"{k:03b}" for k in range(8)]
    assert [state for state in leakage.sequence(DRIVER)][1] == (("A", 0), ("OE", 1))
    assert [pin for pin, _ in leakage.sequence("kit_ebufn2")[0]] == ["A", "TE_B"]


@pytest.mark.parametrize("cell, state, floats", [
    (DRIVER, (("A", 1), ("OE", 0)), ["Z"]), (DRIVER, (("A", 1), ("OE", 1)), []),
    ("kit_ebufn2", (("A", 0), ("TE_B", 1)), ["Z"]), ("kit_ebufn2", (("A", 0), ("TE_B", 0)), []),
    (MUX, (("A0", 0), ("A1", 1), ("S", 0)), [])])
def test_floating_outputs(cell, state, floats):
    assert leakage.floating(cell, state) == floats


@pytest.mark.parametrize("last", [0.98, 1.02])
def test_floating_output_figures_are_distances(last):
    results = [leakage.Result(STATES[0], 100 * PICO, 100 * PICO, 100 * PICO, (("Z", 1.0, last, last - 1.0),))]
    found = dict(leakage.figures(results))
    assert found["z_00_from_dc_mV"] == pytest.approx(20)
    assert found["z_00_drift_mV"] == pytest.approx(20)


@pytest.mark.parametrize("temp, hold", [(-0.5, 2e-3), (0, 200e-6), (125, 200e-6)])
def test_hold_is_longer_below_zero(temp, hold):
    assert leakage.hold(Corner("corner", "tt", VDD, temp)) == hold


def test_waveform_starts_in_the_last_state():
    points = [float(word) for word in leakage.waveform([0, 1, 0, 1], VDD, 1e-4).split()]
    times, levels = points[0::2], points[1::2]
    assert levels[:2] == [VDD, VDD]
    assert levels[2] == 0
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


# READING

def test_transients_of_a_walked_sequence(tmp_path):
    sequence_wave(tmp_path / "wave.txt", 1e-4)
    means = leakage.transients(tmp_path / "wave.txt", STATES, VDD, 1e-4)
    assert [value for pair in means for value in pair] == pytest.approx([100 * PICO] * 8)


def test_input_held_at_the_start_fails(tmp_path):
    sequence_wave(tmp_path / "wave.txt", 1e-4, stuck="A")
    with pytest.raises(BenchError, match="input A"):
        leakage.transients(tmp_path / "wave.txt", STATES, VDD, 1e-4)


def test_run_cut_short_fails(tmp_path):
    path = tmp_path / "wave.txt"
    sequence_wave(path, 1e-4)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:-200]) + "\n")
    with pytest.raises(CharacteriseError, match="outside"):
        leakage.transients(path, STATES, VDD, 1e-4)


@pytest.mark.parametrize("case, reason", [("absent.txt", "cannot read"), ("garbled.txt", "not a number")])
def test_bad_wrdata_fails(case, reason):
    with pytest.raises(CharacteriseError, match=reason):
        leakage.transients(CASES / case, STATES, VDD, 1e-4)


@pytest.mark.parametrize("case, reason", [("printed_short.log", "printed no dc_1_b"),
                                          ("printed_garbled.log", "not a number")])
def test_bad_operating_points_fail(case, reason):
    with pytest.raises(BenchError, match=reason):
        leakage.operating_points((CASES / case).read_text(), STATES)


def test_operating_point_without_the_floating_level_fails():
    with pytest.raises(BenchError, match="printed no dc_0_v_z"):
        leakage.operating_points((CASES / "printed_no_level.log").read_text(), STATES, ["Z"])


# NGSPICE

@pytest.fixture(scope="module")
def nor2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nor2") / "typ"
    setting = own_setting(NOR2, LIMITS, "typ_1p20V_25C", CASES / "nor2.spice", folder)
    results = leakage.measure_cell(setting)
    log = (folder / "leakage" / "ngspice.log").read_text()
    return results, leakage.operating_points(log, STATES)


def test_nor2_agrees_and_settles(nor2):
    results, _ = nor2
    found = dict(leakage.figures(results))
    assert [leakage.bits(item.state) for item in results] == ["00", "01", "10", "11"]
    assert found["agreement_pct"] < 1
    assert found["settling_pct"] < 1
    assert all(10 < found[f"leakage_{bits}_pA"] < 1000 for bits in ("00", "01", "10", "11"))


def test_nor2_low_inputs_that_sink_are_not_subtracted(nor2):
    # At A = B = 0 both pull-up gates draw tunnelling current from VDD into the low inputs
    results, points = nor2
    assert points[0]["vin_a"] > 0 and points[0]["vin_b"] > 0
    assert results[0].dc == -points[0]["vdd"]


def test_short_hold_of_state_11_entered_from_10_fails(tmp_path, monkeypatch):
    # Design review of the plan, finding R3: a 5 us hold leaves the stack node unsettled
    monkeypatch.setattr(leakage, "HOLD", 5e-6)
    setting = own_setting(NOR2, LIMITS, "typ_1p20V_25C", CASES / "nor2.spice", tmp_path / "typ")
    results = leakage.measure_cell(setting)
    last = results[-1]
    assert leakage.bits(last.state) == "11"
    assert leakage.agreement(last.dc, last.half) > 5
    with pytest.raises(BenchError, match="11 by"):
        leakage.check_settled(results)


# THREE INPUTS AND A THREE-STATE OUTPUT

def schematic_results(cell, tmp_path):
    """The leakage bench at typ on a periphery cell's schematic."""
    netlist = ROOT / "schematic" / f"{cell}.spice"
    return leakage.measure_cell(own_setting(cell, PERIPHERY, "typ_1p20V_25C", netlist, tmp_path / "typ"))


@pytest.fixture(scope="module")
def mux(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux") / "typ"
    setting = own_setting(MUX, PERIPHERY, "typ_1p20V_25C", ROOT / "schematic" / f"{MUX}.spice", folder)
    results = leakage.measure_cell(setting)
    log = (folder / "leakage" / "ngspice.log").read_text()
    return results, leakage.operating_points(log, leakage.sequence(MUX))


def test_mux_leakage_from_a1_is_counted_not_netted(mux):
    # Design review note, case S1: with S = 0, A0 = 0 and A1 = 1 the off transmission gate leaks
    # from A1 into A0, and a net input current would cancel it
    results, points = mux
    index = [leakage.bits(item.state) for item in results].index("010")
    result, point = results[index], points[index]
    assert result.state == (("A0", 0), ("A1", 1), ("S", 0))
    assert point["vin_a1"] < 0 < point["vin_a0"]
    assert result.dc == pytest.approx(-point["vdd"] - point["vin_a1"])
    assert -point["vin_a1"] > 0.4 * result.dc
    netted = -point["vdd"] - point["vin_a1"] - point["vin_a0"]
    assert netted < -point["vdd"]
    assert leakage.agreement(result.dc, result.half) < 5


def test_mux_agrees_and_settles_in_every_state(mux):
    results, _ = mux
    found = dict(leakage.figures(results))
    assert len(results) == 8
    assert found["agreement_pct"] < 5
    assert found["settling_pct"] < 1


def test_short_hold_of_the_driver_with_oe_low_after_z_low_fails(tmp_path, monkeypatch):
    # Design review of the plan, finding R3: Z floats with OE low and settles on leakage alone
    monkeypatch.setattr(leakage, "HOLD", 5e-6)
    results = schematic_results(DRIVER, tmp_path)
    late = results[2]
    assert leakage.bits(late.state) == "10"
    (output, point, last, _), = late.floating
    assert output == "Z" and point - last > 0.5
    assert leakage.agreement(late.dc, late.half) > 5
    with pytest.raises(BenchError, match="10 by"):
        leakage.check_settled(results)


def test_driver_with_oe_low_settles_in_the_hold(tmp_path):
    results = schematic_results(DRIVER, tmp_path)
    leakage.check_settled(results)
    found = dict(leakage.figures(results))
    assert found["agreement_pct"] < 5
    assert [leakage.bits(item.state) for item in results if item.floating] == ["00", "10"]
    assert found["z_00_from_dc_mV"] < 5 and found["z_10_from_dc_mV"] < 5


def test_missing_netlist_fails(tmp_path):
    setting = own_setting(NOR2, LIMITS, "typ_1p20V_25C", CASES / "absent.spice", tmp_path / "run")
    with pytest.raises(CharacteriseError, match="absent.spice"):
        leakage.measure_cell(setting)


# HAND CHECK

@pytest.mark.parametrize("hand, bench, agrees", [(100, 102.01, False), (100, 97.99, False),
                                                  (100, 101.99, True), (100, 98.01, True)])
def test_hand_check_limit(hand, bench, agrees):
    assert check_leakage.agrees(hand, bench) is agrees


def test_hand_check_reads_the_devices():
    found = check_leakage.devices(CASES / "nor2.spice", NOR2)
    assert [(item.name, item.gate) for item in found] == [("XN0", "A"), ("XN1", "B"), ("XP0", "B"), ("XP1", "A")]
    assert found[2].vector == "n.xcell.xp0.nsg13_lv_pmos"


def test_hand_check_needs_each_off_device_once():
    found = check_leakage.devices(CASES / "nor2.spice", NOR2)
    with pytest.raises(BenchError, match="0 devices match"):
        check_leakage.off_devices(found, check_leakage.DECODER.off)


@pytest.mark.parametrize("case, reason", [("hand_short.log", "no igd of XP1"),
                                          ("hand_garbled.log", "not a number")])
def test_hand_check_bad_print_fails(case, reason):
    found = check_leakage.devices(CASES / "nor2.spice", NOR2)
    with pytest.raises(BenchError, match=reason):
        check_leakage.device_currents((CASES / case).read_text(), found)


def test_hand_check_without_netlists_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert check_leakage.main(["--netlists", str(tmp_path / "none"),
                               "--folder", str(tmp_path / "check")]) == 1


# DEMULTIPLEXERS

DEMUX = "asdec_demux2_pt"


def test_states_of_the_demultiplexers():
    for cell in (DEMUX, "asdec_demux2_cmos", "kit_demux2"):
        assert [leakage.bits(state) for state in leakage.sequence(cell)] == ["00", "01", "10", "11"]
        assert [pin for pin, _ in leakage.sequence(cell)[0]] == ["A", "S"]
        assert leakage.floating(cell, (("A", 1), ("S", 1))) == []


def test_short_hold_of_the_demux_leaves_a_passed_output_unsettled(tmp_path, monkeypatch):
    # Design review of the plan, finding R3: Y0 charged through its pass device with A = 1 and
    # S = 0 still creeps up after 5 us, and A = S = 1 entered from it lies away from its operating point
    monkeypatch.setattr(leakage, "HOLD", 5e-6)
    results = schematic_results(DEMUX, tmp_path)
    last = results[-1]
    assert leakage.bits(last.state) == "11"
    assert leakage.agreement(last.dc, last.half) > 1
    with pytest.raises(BenchError, match="10 by"):
        leakage.check_settled(results)


def test_demux_settles_and_agrees_in_the_hold(tmp_path):
    results = schematic_results(DEMUX, tmp_path)
    leakage.check_settled(results)
    found = dict(leakage.figures(results))
    assert found["agreement_pct"] < 5
    assert found["leakage_11_pA"] > found["leakage_00_pA"] > 0
