import math
from pathlib import Path

import numpy as np
import pytest

from hardcells.characterise import flipflop, latch, liberty, measure, spice
from hardcells.characterise.conditions import CONSTRAINT_SLEWS, LOADS, SLEWS, Corner, corners, ramp
from hardcells.characterise.flipflop import FlipFlop, Race
from hardcells.characterise.latch import Latch
from hardcells.characterise.measure import BracketError, MeasureError, Table
from hardcells.characterise.spice import Edge, SimulationError, Waves
from hardcells.views import liberty_reader

CASES = Path(__file__).parent / "cases" / "characterise"
SHAPE = FlipFlop("CLK", "D", "Q")
TT = Corner("tt_1p20V_27C", "tt", 1.2, 27)
NS = 1e-9


# INPUT WAVEFORMS

def test_ramp_lasts_slew_over_the_slew_thresholds():
    assert ramp(60e-12) == pytest.approx(100e-12)


def test_pwl_single_edge():
    points = spice.pwl(0, [Edge("CLK", 1 * NS, 60e-12, 1)], 1.2)
    assert points == pytest.approx([(0, 0), (0.95 * NS, 0), (1.05 * NS, 1.2)])


def test_pwl_edges_that_overlap_cancel():
    points = spice.pwl(0, [Edge("CLK", 1 * NS, 60e-12, 1), Edge("CLK", 1 * NS + 1e-15, 60e-12, 0)], 1.2)
    assert max(volts for _, volts in points) < 0.01


def test_pwl_edge_to_the_same_level_fails():
    with pytest.raises(SimulationError):
        spice.pwl(1, [Edge("D", 1 * NS, 60e-12, 1)], 1.2)


# NGSPICE OUTPUT

@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "missing.txt"])
def test_garbled_or_missing_waves_fail(name):
    with pytest.raises(SimulationError):
        spice.read_waves(CASES / name, ["v(clk)", "v(q)", "i(vvdd)"], ["CLK", "Q"], ["CLK"], 1 * NS)


def test_run_that_stops_short_fails():
    probes = ["v(clk)", "v(q)", "i(vvdd)"]
    waves = spice.read_waves(CASES / "stopped.txt", probes, ["CLK", "Q"], [], 1 * NS)
    assert waves.amperes["VDD"][-1] == pytest.approx(2e-9)
    with pytest.raises(SimulationError):
        spice.read_waves(CASES / "stopped.txt", probes, ["CLK", "Q"], [], 2 * NS)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.ngspice(tmp_path / "run", "* broken deck\nr1 a\n.control\nop\nquit\n.endc\n.end\n")


def test_leakage_figures_are_read():
    found = measure.read_leakage((CASES / "leakage_op.txt").read_text(), SHAPE, [(0, 0, 0), (1, 1, 1)], 1.2)
    assert found == {"!CLK&!D&!Q": pytest.approx(411.434e-12), "CLK&D&Q": pytest.approx(376.3e-12)}


def test_leakage_lost_state_fails():
    with pytest.raises(MeasureError):
        measure.read_leakage((CASES / "leakage_op.txt").read_text(), SHAPE, [(0, 0, 1), (1, 1, 1)], 1.2)


@pytest.mark.parametrize("name", ["leakage_garbled.txt", "missing"])
def test_leakage_garbled_or_missing_fails(name):
    text = (CASES / name).read_text() if name != "missing" else "power_0 = 1e-10\n"
    with pytest.raises(MeasureError):
        measure.read_leakage(text, SHAPE, [(0, 0, 0), (1, 1, 1)], 1.2)


# MEASURES

def rising_output(final=1.2, glitch=False, start=0.0):
    """From 0 V, the output rises through 0.6 V at 1.05 ns; 20 % at 1.02 ns and 80 % at 1.08 ns."""
    time = np.array([0, 0.3, 0.32, 0.34, 1.0, 1.1, 3.0]) * NS
    volts = np.array([start, start, 0.7 if glitch else start, start, start, 1.2, final])
    return Waves(time, {"Q": volts}, {"VDD": np.zeros(time.size)}, {})


def falling_output(start=1.2):
    waves = rising_output(start=1.2 - start)
    return Waves(waves.time, {"Q": 1.2 - waves.volts["Q"]}, waves.amperes, {})


def test_output_edge_against_hand_values():
    delay, slew = measure.output_edge(rising_output(), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 1)
    assert delay == pytest.approx(0.15 * NS)
    assert slew == pytest.approx(0.06 * NS)


def test_output_edge_takes_the_last_crossing_after_a_glitch():
    delay, _ = measure.output_edge(rising_output(glitch=True), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 1)
    assert delay == pytest.approx(0.15 * NS)


def test_output_not_settled_fails():
    with pytest.raises(MeasureError):
        measure.output_edge(rising_output(final=1.17), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 1)


def test_output_just_inside_settling_passes():
    measure.output_edge(rising_output(final=1.177), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 1)


# An event whose output still moves from the write before it would be timed early.
@pytest.mark.parametrize("start, passes", [(0.0239, True), (0.0241, False), (-0.0241, False)])
def test_rising_output_must_stand_settled_when_the_event_begins(start, passes):
    if passes:
        measure.output_edge(rising_output(start=start), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 1)
    else:
        with pytest.raises(MeasureError, match="not settled at 0 V when the event begins"):
            measure.output_edge(rising_output(start=start), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 1)


@pytest.mark.parametrize("start, passes", [(1.1761, True), (1.1759, False)])
def test_falling_output_must_stand_settled_when_the_event_begins(start, passes):
    if passes:
        delay, _ = measure.output_edge(falling_output(start), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 0)
        assert delay == pytest.approx(0.149 * NS, abs=0.001 * NS)
    else:
        with pytest.raises(MeasureError, match="not settled at 1.2 V"):
            measure.output_edge(falling_output(start), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 0)


def test_write_is_given_the_window_of_its_load():
    # From the write at 1 ns: 42 ps for half the quick edge, 2 ns, and 40 ns per pF, so 14.04 ns into 300 fF.
    assert measure.written(0.3e-12) == pytest.approx(1 * NS + 14.0417 * NS, abs=1e-12)
    assert measure.written(1e-15) == pytest.approx(3.0817 * NS, abs=1e-12)


def test_output_that_never_moves_fails():
    with pytest.raises(MeasureError):
        measure.output_edge(rising_output(), "Q", 1.2, 0.2 * NS, 0.9 * NS, 3 * NS, 0)


def test_supply_energy_against_hand_value():
    time = np.array([0, 1, 2, 3, 4]) * NS
    amperes = np.array([1e-6, 1e-6, 11e-6, 1e-6, 1e-6])  # 10 uA peak over the standing 1 uA
    waves = Waves(time, {}, {"VDD": amperes}, {})
    assert measure.energy(waves, 1.2, 0, 4 * NS) == pytest.approx(1.2 * 10e-6 * 1e-9)


# DELAY TRIALS
# At ss_1p08V_125C the extracted hc_latch_dice_1 took over 2 ns to bring 300 fF down from the supply.

@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("builder, shape, writer", [(flipflop, SHAPE, "CLK"), (latch, Latch("GATE", "D", "Q"), "GATE")])
def test_first_event_waits_for_the_stored_output(builder, shape, writer, slew, load):
    trial, events, _ = builder.delay_trial(shape, slew, load)
    first = min(middle for middle, _ in events.values()) - ramp(slew) / 2
    assert first >= measure.written(load) - 1e-15
    write = [edge for edge in trial.edges if edge.pin == writer]
    data = [edge for edge in trial.edges if edge.pin == "D"][0]
    assert write[0].time == measure.WRITE and write[0].level == 1
    assert write[1].time + ramp(write[1].slew) / 2 < data.time - ramp(data.slew) / 2
    assert data.time + ramp(data.slew) / 2 < first


# SHARP BENDS

def test_sharpest_bend_is_found_in_either_order():
    flat = np.full((7, 7), 2e-10)
    index = [list(SLEWS), list(LOADS)]
    small, large = flat.copy(), flat.copy()
    small[:, 2] += 0.3e-10
    large[:, 5] += 1.0e-10
    both = small + large - flat
    assert measure.bends(both, index, 0)[1:] == (1, 5)
    swapped = flat.copy()
    swapped[:, 2] += 1.0e-10
    swapped[:, 5] += 0.3e-10
    assert measure.bends(swapped, index, 0)[1:] == (1, 2)


# BISECTION

class FakeBench:
    """Passes a race whose gap is at least edge, with a clock-to-Q that grows near it."""

    def __init__(self, edge, push=0.0):
        self.edge, self.push = edge, push
        self.corner = TT
        self.shape = SHAPE

    def run(self, stage, name, trials):
        stage.add(len(trials))
        found = []
        for gap in trials:
            passes = gap >= self.edge
            delay = 100e-12 * (1 + (self.push if gap - self.edge < 5e-12 else 0))
            time = np.array([0, 1 * NS + delay - 1e-12, 1 * NS + delay + 1e-12, 3 * NS])
            volts = np.array([0, 0, 1.2, 1.2]) if passes else np.zeros(4)
            found.append(Waves(time, {"Q": volts}, {"VDD": np.zeros(4)}, {}))
        return found


@pytest.fixture
def gaps(monkeypatch):
    monkeypatch.setattr(flipflop, "race_trial", lambda shape, race, gap: (gap, 1 * NS, 1, 1.5 * NS))


def race(low=-1 * NS, high=1 * NS):
    return Race("setup", 1, (CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0]), low, high)


def test_bisection_finds_the_least_passing_gap(gaps):
    found = flipflop.races(FakeBench(0.3 * NS), spice.Stage("test"), [race()])[race()]
    assert 0.3 * NS <= found <= 0.3 * NS + 2 * NS / 2 ** 8


def test_push_out_just_past_the_limit_fails_the_step(gaps):
    near = flipflop.races(FakeBench(0.3 * NS, push=0.11), spice.Stage("test"), [race()])[race()]
    within = flipflop.races(FakeBench(0.3 * NS, push=0.09), spice.Stage("test"), [race()])[race()]
    assert near > within


def test_bisection_that_fails_at_the_upper_end_fails(gaps):
    with pytest.raises(BracketError):
        flipflop.races(FakeBench(1.5 * NS), spice.Stage("test"), [race()])


def test_bisection_that_passes_at_the_lower_end_fails(gaps):
    with pytest.raises(BracketError):
        flipflop.races(FakeBench(-1.5 * NS), spice.Stage("test"), [race()])


# LIBERTY

def figures(**changes):
    grid = np.outer(np.arange(1, 8), np.arange(1, 8)) * 1e-11
    constraint = np.full((4, 4), 5e-11)
    values = dict(
        delay={name: Table([list(SLEWS), list(LOADS)], grid) for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")},
        energy={word: Table([list(SLEWS), list(LOADS)], grid * 1e-3) for word in ("rise", "fall")},
        setup={word: Table([list(CONSTRAINT_SLEWS)] * 2, constraint) for word in ("rise", "fall")},
        hold={word: Table([list(CONSTRAINT_SLEWS)] * 2, -constraint) for word in ("rise", "fall")},
        pulse={kind: Table([list(CONSTRAINT_SLEWS)], np.full(4, 1e-10)) for kind in ("high", "low")},
        capacitance={"CLK": {"rise": 3e-15, "fall": 3.2e-15}, "D": {"rise": 2e-15, "fall": 2e-15}},
        input_energy={("CLK", "D&Q"): {word: Table([list(SLEWS)], np.full(7, 1e-14)) for word in ("rise", "fall")}},
        leakage={"!CLK&!D&!Q": 4e-10, "CLK&D&Q": 6e-10})
    values.update(changes)
    return flipflop.Figures(**values)


def written(tmp_path, cell_figures):
    text = liberty.library("hardcells_tt_1p20V_27C", TT, [liberty.flipflop_cell("hc_dff_case_1", 39.9168, SHAPE, cell_figures)], "a test")
    path = tmp_path / "case.lib"
    path.write_text(text)
    return liberty_reader.read(path)


def test_written_liberty_reads_back(tmp_path):
    library = written(tmp_path, figures())
    cell = library.cell("hc_dff_case_1")
    assert cell.number("cell_leakage_power") == pytest.approx(500)
    arc = cell.first("pin", "Q").first("timing")
    table = liberty_reader.table(arc.first("cell_rise"))
    assert table.values[6, 6] == pytest.approx(0.49)
    assert table.at(input_net_transition=SLEWS[2] * 1e9, total_output_net_capacitance=LOADS[3] * 1e12) == pytest.approx(0.12)
    assert library.number("slew_upper_threshold_pct_rise") == 80


def test_table_with_its_own_index_reads_back(tmp_path):
    slews = sorted([*SLEWS, 0.05e-9, 0.13e-9])
    grid = np.outer(np.arange(1, 10), np.arange(1, 8)) * 1e-11
    delay = {name: Table([slews, list(LOADS)], grid) for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    library = written(tmp_path, figures(delay=delay))
    table = liberty_reader.table(library.cell("hc_dff_case_1").first("pin", "Q").first("timing").first("cell_fall"))
    assert table.values.shape == (9, 7)
    assert table.axes["input_net_transition"][1] == pytest.approx(0.05)


def test_nan_is_never_written(tmp_path):
    bad = {word: Table([list(CONSTRAINT_SLEWS)] * 2, np.full((4, 4), math.nan)) for word in ("rise", "fall")}
    with pytest.raises(liberty.LibertyWriteError):
        written(tmp_path, figures(setup=bad))


def test_missing_table_fails(tmp_path):
    with pytest.raises(liberty.LibertyWriteError):
        written(tmp_path, figures(hold={"rise": figures().hold["rise"]}))


def test_missing_leakage_fails(tmp_path):
    with pytest.raises(liberty.LibertyWriteError):
        written(tmp_path, figures(leakage={}))


def test_table_of_the_wrong_shape_fails(tmp_path):
    bad = {kind: Table([list(CONSTRAINT_SLEWS)], np.full(3, 1e-10)) for kind in ("high", "low")}
    with pytest.raises(liberty.LibertyWriteError):
        written(tmp_path, figures(pulse=bad))


# CORNERS

def test_corners_come_from_the_configuration():
    found = corners()
    assert found["ss_1p08V_125C"] == Corner("ss_1p08V_125C", "ss", 1.08, 125)


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text('kit = "nokit"\n')
    with pytest.raises(ValueError):
        corners(path)
