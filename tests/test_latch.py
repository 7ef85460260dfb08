import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hardcells.characterise import latch, liberty, measure, spice
from hardcells.characterise.__main__ import shape_of
from hardcells.characterise.conditions import CONSTRAINT_SLEWS, HELD, LOADS, SLEWS, Corner, ramp
from hardcells.characterise.measure import Bench, BracketError, MeasureError, Race, Table
from hardcells.characterise.spice import SimulationError, Waves
from hardcells.views import liberty_reader, verilog
from hardcells.views.verilog import VerilogError

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
NETLIST = CASES / "hc_latch_case_1.spice"
SHAPE = latch.Latch("GATE", "D", "Q")
TT = Corner("tt_1p20V_27C", "tt", 1.2, 27)
NS = 1e-9


def replay(trial):
    """[(time, pin, level, Q before, Q after)] of an ideal transparent-high latch, edge by edge at their midpoints."""
    levels = dict(trial.start)
    state = levels["D"] if levels["GATE"] else None
    found = []
    for edge in sorted(trial.edges, key=lambda edge: edge.time):
        before = state
        levels[edge.pin] = edge.level
        if levels["GATE"]:
            state = levels["D"]
        found.append((edge.time, edge.pin, edge.level, before, state))
    return found


def final(trial):
    return replay(trial)[-1][4]


# STIMULUS

def test_delay_trial_moves_the_output_once_each_way_from_each_pin():
    trial, events, window = latch.delay_trial(SHAPE, SLEWS[2], LOADS[3])
    assert sorted(events) == [("D", 0), ("D", 1), ("GATE", 0), ("GATE", 1)]
    timed = {(middle, edge) for middle, edge in events.values()}
    for time, pin, level, before, after in replay(trial):
        if before is None:
            continue
        if (time, after) in timed:
            assert before != after and (pin, level) in [("GATE", 1), ("D", after)]
        else:
            assert before == after, f"{pin} moves the output at {time:.3g} s outside the measured events"
    assert trial.stop >= max(middle for middle, _ in events.values()) + window


def test_delay_trial_windows_do_not_overlap():
    trial, events, window = latch.delay_trial(SHAPE, SLEWS[-1], LOADS[-1])
    middles = sorted(middle for middle, _ in events.values())
    for first, second in zip(middles, middles[1:]):
        assert second - ramp(SLEWS[-1]) / 2 >= first + window


@pytest.mark.parametrize("edge", [1, 0])
@pytest.mark.parametrize("slews", [(CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[-1]), (CONSTRAINT_SLEWS[-1], CONSTRAINT_SLEWS[0])])
def test_setup_trial_stores_the_new_level_only_at_the_upper_end(edge, slews):
    race = next(race for race in latch.constraint_races() if (race.kind, race.edge, race.slews) == ("setup", edge, slews))
    trial, event, target, window = latch.race_trial(SHAPE, race, race.high)
    assert target == edge and final(trial) == edge
    data, enable = ([edge_ for edge_ in trial.edges if edge_.pin == pin][-1] for pin in ("D", "GATE"))
    assert (data.time, data.slew, enable.slew) == (event, *slews)
    low, *_ = latch.race_trial(SHAPE, race, race.low)
    assert final(low) == 1 - edge


@pytest.mark.parametrize("edge", [1, 0])
@pytest.mark.parametrize("slews", [(CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[-1]), (CONSTRAINT_SLEWS[-1], CONSTRAINT_SLEWS[0])])
def test_hold_trial_keeps_the_old_level_only_at_the_upper_end(edge, slews):
    race = next(race for race in latch.constraint_races() if (race.kind, race.edge, race.slews) == ("hold", edge, slews))
    trial, begin, target, window = latch.race_trial(SHAPE, race, race.high)
    assert target == 1 - edge and final(trial) == 1 - edge
    # the output is at its level before the watched window opens, and both racing edges lie inside it
    steps = replay(trial)
    assert [after for time, *_, after in steps if time < begin][-1] == 1 - edge
    racing = sorted((edge_ for edge_ in trial.edges if edge_.time > begin), key=lambda edge_: edge_.pin)
    assert [(edge_.pin, edge_.slew) for edge_ in racing] == [("D", slews[0]), ("GATE", slews[1])]
    assert all(begin <= edge_.time - ramp(edge_.slew) / 2 and edge_.time + ramp(edge_.slew) / 2 <= begin + window for edge_ in racing)
    low, *_ = latch.race_trial(SHAPE, race, race.low)
    assert final(low) == edge


def test_pulse_trial_opens_the_latch_for_the_gap():
    race = next(race for race in latch.constraint_races() if race.kind == "high")
    trial, rise, target, window = latch.race_trial(SHAPE, race, 0.4 * NS)
    gate = [edge for edge in trial.edges if edge.pin == "GATE"][-2:]
    assert [edge.level for edge in gate] == [1, 0] and gate[1].time - gate[0].time == pytest.approx(0.4 * NS)
    assert gate[0].time == rise and target == 1 and final(trial) == 1


def test_constraint_races_cover_the_grid():
    found = latch.constraint_races()
    assert len([race for race in found if race.kind == "setup"]) == len([race for race in found if race.kind == "hold"]) == 32
    assert [race.slews for race in found if race.kind == "high"] == [(slew,) for slew in CONSTRAINT_SLEWS]
    assert all(race.low < race.high for race in found)


def test_input_states_keep_the_output_standing():
    for pin, when, level in latch.input_states(SHAPE):
        trial, edges, _ = latch.input_trial(SHAPE, pin, when, level, SLEWS[0])
        moves = [step for step in replay(trial) if step[1] == pin and step[0] in edges.values()]
        assert len(moves) == 2 and all(before == after == level for *_, before, after in moves)


def test_open_states_pass_data_to_the_output():
    for pin, when, level in latch.open_states(SHAPE):
        trial, edges, _ = latch.input_trial(SHAPE, pin, when, level, SLEWS[0])
        moves = [step for step in replay(trial) if step[1] == pin and step[0] in edges.values()]
        assert [after for *_, after in moves] == [1 - level, level]


def test_leakage_states_are_the_six_the_latch_can_hold():
    states = latch.leakage_states(SHAPE)
    assert len(states) == 6 and (0, 1, 1) not in states and (1, 1, 0) not in states
    for data, enable, output in states:
        trial = latch.leakage_trial(SHAPE, data, enable, output)
        levels = dict(trial.start)
        for edge in trial.edges:
            levels[edge.pin] = edge.level
        assert (levels["D"], levels["GATE"], final(trial)) == (data, enable, output)


# HOLD JUDGED BY THE OUTPUT STANDING

def standing(dip, at=1.0 * NS, level=1.2):
    time = np.array([0, 0.9, 1.0, 1.1, 3.0]) * NS
    volts = np.full(time.size, level)
    volts[np.searchsorted(time, at)] = level - dip
    return Waves(time, {"Q": volts}, {"VDD": np.zeros(time.size)}, {})


@pytest.mark.parametrize("dip, passes", [(0.119, True), (0.121, False), (0.0, True)])
def test_hold_limit_just_inside_and_past_the_share(dip, passes):
    assert HELD * 1.2 == pytest.approx(0.12)
    found = latch.held(standing(dip), "Q", 1.2, 0.5 * NS, 2.5 * NS, 1)
    assert (found == 0.0) if passes else found is None


def test_hold_looks_only_inside_its_window():
    assert latch.held(standing(0.5, at=1.0 * NS), "Q", 1.2, 1.1 * NS, 2.5 * NS, 1) == 0.0
    assert latch.held(standing(0.5, at=1.0 * NS), "Q", 1.2, 0.5 * NS, 2.5 * NS, 1) is None


def test_hold_of_a_low_output():
    assert latch.held(standing(-0.1, level=0.0), "Q", 1.2, 0.5 * NS, 2.5 * NS, 0) == 0.0
    assert latch.held(standing(-0.13, level=0.0), "Q", 1.2, 0.5 * NS, 2.5 * NS, 0) is None


def test_garbled_output_fails_the_hold():
    waves = standing(0.0)
    waves.volts["Q"][2] = math.nan
    assert latch.held(waves, "Q", 1.2, 0.5 * NS, 2.5 * NS, 1) is None


class DippingBench:
    """Q dips by 0.2 V where the gap is under edge, and by 0.05 V otherwise."""

    def __init__(self, edge):
        self.edge, self.corner, self.shape = edge, TT, SHAPE

    def run(self, stage, name, trials):
        stage.add(len(trials))
        return [standing(0.05 if gap >= self.edge else 0.2) for gap in trials]


def hold_race(low=-1 * NS, high=1 * NS):
    return Race("hold", 1, (CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0]), low, high)


def search(bench, race):
    def built(shape, race, gap):
        return gap, 0.5 * NS, 1, 2 * NS
    return measure.races(bench, spice.Stage("test"), [race], built, latch.judge(bench))[race]


def test_hold_search_finds_the_least_standing_gap():
    found = search(DippingBench(-0.3 * NS), hold_race())
    assert -0.3 * NS <= found <= -0.3 * NS + 2 * NS / 2 ** 8


def test_hold_search_that_fails_at_the_upper_end_fails():
    with pytest.raises(BracketError):
        search(DippingBench(1.5 * NS), hold_race())


def test_hold_search_that_stands_at_the_lower_end_fails():
    with pytest.raises(BracketError):
        search(DippingBench(-1.5 * NS), hold_race())


class FlatBench:
    """Every pin and the output stand at 0 V."""

    def __init__(self):
        self.corner, self.shape = TT, SHAPE

    def run(self, stage, name, trials):
        stage.add(len(trials))
        time = np.linspace(0, 20 * NS, 201)
        return [Waves(time, {pin: np.zeros(time.size) for pin in SHAPE.pins}, {pin: np.zeros(time.size) for pin in ("VDD", "D", "GATE")}, {})
                for _ in trials]


def test_open_state_whose_output_does_not_follow_fails():
    with pytest.raises(MeasureError, match="Q does not follow D"):
        measure.input_pins(FlatBench(), spice.Stage("test"), [], latch.input_trial, latch.open_states(SHAPE))


# THE CASE NETLIST IN NGSPICE
# Figures recorded from the run of python -m hardcells.characterise on this netlist (tests/cases/characterise/latch).

@pytest.fixture
def bench(tmp_path):
    return Bench("hc_latch_case_1", NETLIST, TT, tmp_path, 1, SHAPE)


def test_delays_at_the_first_grid_point(bench):
    found = measure.delays(bench, spice.Stage("test"), [SLEWS[0]], [LOADS[0]], latch.delay_trial)[SLEWS[0], LOADS[0]]
    recorded = {("GATE", 1): 101.3e-12, ("GATE", 0): 105.4e-12, ("D", 1): 84.5e-12, ("D", 0): 94.3e-12}
    for key, delay in recorded.items():
        assert found[key][0] == pytest.approx(delay, rel=0.02), key
        assert found[key][2] > 0


def test_setup_and_hold_at_the_fastest_slews(bench):
    slews = (CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0])
    races = [race for race in latch.constraint_races() if race.slews == slews and race.edge == 1]
    found = {race.kind: gap for race, gap in measure.races(bench, spice.Stage("test"), races, latch.race_trial, latch.judge(bench)).items()}
    step = max((race.high - race.low) / 2 ** 8 for race in races)
    assert found["setup"] == pytest.approx(54.8e-12, abs=2 * step)
    assert found["hold"] == pytest.approx(-24.2e-12, abs=2 * step)
    assert found["setup"] + found["hold"] > 0


def test_data_capacitance_counts_the_open_latch(bench):
    closed = [state for state in latch.input_states(SHAPE) if state[0] == "D"]
    shut, _ = measure.input_pins(bench, spice.Stage("test"), closed[:1], latch.input_trial)
    both, _ = measure.input_pins(bench, spice.Stage("test"), closed[:1], latch.input_trial, latch.open_states(SHAPE)[:1])
    assert shut["D"]["rise"] == pytest.approx(0.81e-15, rel=0.05)
    # the open latch adds node s, its 0.5 fF and the storage inverter behind the switch
    assert both["D"]["rise"] > 3 * shut["D"]["rise"]


def test_leakage_in_every_state(bench):
    found = measure.leakage(bench, spice.Stage("test"), latch.leakage_states(SHAPE), latch.leakage_trial)
    assert sorted(found) == sorted(["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"])
    assert found["D&GATE&Q"] == pytest.approx(163.45e-12, rel=0.02)
    assert all(100e-12 < watts < 400e-12 for watts in found.values())


def test_netlist_without_the_enable_port_fails(tmp_path):
    netlist = tmp_path / "hc_latch_case_1.spice"
    netlist.write_text(NETLIST.read_text().replace(".subckt hc_latch_case_1 D GATE Q VDD VSS", ".subckt hc_latch_case_1 D G Q VDD VSS"))
    with pytest.raises(SimulationError, match="has no port GATE"):
        measure.delays(Bench("hc_latch_case_1", netlist, TT, tmp_path, 1, SHAPE), spice.Stage("test"), [SLEWS[0]], [LOADS[0]],
                       latch.delay_trial)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="none.spice: No such file"):
        measure.delays(Bench("hc_latch_case_1", tmp_path / "none.spice", TT, tmp_path, 1, SHAPE), spice.Stage("test"),
                       [SLEWS[0]], [LOADS[0]], latch.delay_trial)


# LIBERTY

def figures(**changes):
    grid = np.outer(np.arange(1, 8), np.arange(1, 8)) * 1e-11
    delay = {pin: {kind: Table([list(SLEWS), list(LOADS)], grid * scale) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
             for pin, scale in (("D", 1.0), ("GATE", 1.5))}
    constraint = np.arange(16).reshape(4, 4) * 1e-11
    values = dict(
        delay=delay,
        energy={pin: {word: Table([list(SLEWS), list(LOADS)], grid * 1e-3) for word in ("rise", "fall")} for pin in ("D", "GATE")},
        setup={word: Table([list(CONSTRAINT_SLEWS)] * 2, constraint + 5e-11) for word in ("rise", "fall")},
        hold={word: Table([list(CONSTRAINT_SLEWS)] * 2, -constraint - 1e-11) for word in ("rise", "fall")},
        pulse={"high": Table([list(CONSTRAINT_SLEWS)], np.array([0.7, 1.0, 1.5, 2.2]) * 1e-10)},
        capacitance={"GATE": {"rise": 5e-15, "fall": 5e-15}, "D": {"rise": 3.3e-15, "fall": 3.4e-15}},
        input_energy={("D", "!GATE&Q"): {word: Table([list(SLEWS)], np.full(7, 1e-17)) for word in ("rise", "fall")},
                      ("GATE", "D&Q"): {word: Table([list(SLEWS)], np.full(7, 2e-15)) for word in ("rise", "fall")}},
        leakage={"!D&!GATE&!Q": 2.1e-10, "D&GATE&Q": 1.6e-10})
    values.update(changes)
    return latch.Figures(**values)


def written(tmp_path, cell_figures, edit=None):
    text = liberty.library("hardcells_tt_1p20V_27C", TT, [liberty.latch_cell("hc_latch_case_1", 32.6592, SHAPE, cell_figures)], "a test")
    if edit:
        text = edit(text)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def test_latch_group_reads_back(tmp_path):
    library = liberty_reader.read(written(tmp_path, figures()))
    cell = library.cell("hc_latch_case_1")
    group = cell.first("latch")
    assert group.names == ["IQ", "IQN"] and group.attributes == {"enable": "GATE", "data_in": "D"}
    arcs = {(timing.get("related_pin"), timing.get("timing_type"), timing.get("timing_sense")) for timing in cell.first("pin", "Q").all("timing")}
    assert arcs == {("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")}
    checks = {timing.get("timing_type") for timing in cell.first("pin", "D").all("timing") if timing.get("related_pin") == "GATE"}
    assert checks == {"setup_falling", "hold_falling"}
    pulse = cell.first("pin", "GATE").first("timing")
    assert pulse.get("timing_type") == "min_pulse_width" and [group.kind for group in pulse.groups] == ["rise_constraint"]
    assert cell.first("pin", "GATE").get("clock") == "true"
    assert cell.first("pin", "D").number("capacitance") == pytest.approx(0.00335)
    assert "hold is the least value that keeps Q within 10 %" in library.get("comment")


def test_library_without_a_latch_has_no_latch_rule():
    assert not any("For a latch" in line for line in liberty.header("hardcells_tt_1p20V_27C", TT))
    assert any("For a latch" in line for line in liberty.header("hardcells_tt_1p20V_27C", TT, latches=True))


@pytest.mark.parametrize("change", [
    {"pulse": {}},
    {"delay": {"D": figures().delay["D"]}},
    {"energy": {"D": figures().energy["D"], "GATE": {"rise": figures().energy["GATE"]["rise"]}}},
    {"hold": {word: Table([list(CONSTRAINT_SLEWS)] * 2, np.full((4, 4), math.nan)) for word in ("rise", "fall")}},
    {"setup": {word: Table([list(CONSTRAINT_SLEWS)] * 2, np.zeros((3, 4))) for word in ("rise", "fall")}},
    {"capacitance": {"D": {"rise": 1e-15, "fall": 1e-15}}},
    {"leakage": {}},
])
def test_missing_or_garbled_figures_write_nothing(tmp_path, change):
    with pytest.raises(liberty.LibertyWriteError):
        written(tmp_path, figures(**change))


def test_missing_table_of_one_arc_fails(tmp_path):
    delay = figures().delay
    del delay["GATE"]["fall_transition"]
    with pytest.raises(liberty.LibertyWriteError, match="no fall_transition from GATE"):
        written(tmp_path, figures(delay=delay))


# VERILOG

def iverilog():
    found = shutil.which("iverilog")
    assert found, "iverilog is not installed, and the models must compile under it"
    return found


def test_latch_model(tmp_path):
    model = verilog.models(written(tmp_path, figures()))["hc_latch_case_1"]
    assert "module hc_latch_case_1 (Q, D, GATE);" in model
    assert "  always @*\n    if (GATE)\n      IQ <= D;\n" in model and "  buf (Q, IQ);\n" in model
    # second slew and load: 2 x 2 x 10 ps from D, 1.5 times that from GATE; setup and hold are the greatest entries
    assert model.split("  specify\n")[1].split("  endspecify")[0].splitlines() == [
        "    (D +=> Q) = (0.040, 0.040);",
        "    (posedge GATE => (Q +: D)) = (0.060, 0.060);",
        "    $setuphold(negedge GATE, D, 0.200, -0.010);",
        "    $width(posedge GATE, 0.220);",
    ]


@pytest.mark.parametrize("options", [["-g2012"], ["-g2012", "-gspecify"]])
def test_latch_model_follows_holds_and_reopens(tmp_path, options):
    (tmp_path / "hc_latch_case_1.v").write_text(verilog.models(written(tmp_path, figures()))["hc_latch_case_1"])
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/10ps
module bench;
  reg GATE = 1, D = 0;
  wire Q;
  hc_latch_case_1 dut (Q, D, GATE);
  initial begin
    #5 D = 1;
    #5 if (Q !== 1'b1) $display("FAIL follows");
    GATE = 0;
    #5 D = 0;
    #5 if (Q !== 1'b1) $display("FAIL holds");
    GATE = 1;
    #5 if (Q !== 1'b0) $display("FAIL reopens");
    $display("DONE");
  end
endmodule
""")
    out = tmp_path / "bench.vvp"
    run = subprocess.run([iverilog(), *options, "-o", str(out), str(bench), str(tmp_path / "hc_latch_case_1.v")], capture_output=True, text=True)
    assert run.returncode == 0 and "error" not in run.stderr.lower(), run.stderr
    run = subprocess.run([shutil.which("vvp") or "vvp", str(out)], capture_output=True, text=True)
    assert "DONE" in run.stdout and "FAIL" not in run.stdout, run.stdout


def test_latch_without_setup_and_hold_fails(tmp_path):
    def cut(text):
        start = text.index("timing_type : setup_falling;")
        start = text.rindex("      timing () {", 0, start)
        end = text.index("      internal_power () {", start)
        return text[:start] + text[end:]
    with pytest.raises(VerilogError, match="no setup and hold on D"):
        verilog.models(written(tmp_path, figures(), cut))


def test_statetable_with_an_edge_arc_fails(tmp_path):
    def as_statetable(text):
        return text.replace('    latch (IQ,IQN) {\n      enable : "GATE";\n      data_in : "D";\n    }\n',
                            '    statetable ("D GATE", "IQ") {\n      table : "L H : - : L, H H : - : H, - L : - : N";\n    }\n')
    with pytest.raises(VerilogError, match="an edge arc in a cell without ff or latch"):
        verilog.models(written(tmp_path, figures(), as_statetable))


def test_characterised_case_gives_the_committed_model(tmp_path):
    library = CASES / "latch" / "hardcells_tt_1p20V_27C.lib"
    assert verilog.main([str(library), str(tmp_path)]) == 0
    assert (tmp_path / "hc_latch_case_1.v").read_text() == (CASES / "latch" / "hc_latch_case_1.v").read_text()


# COMMAND

def test_latches_of_the_plan_take_the_latch_shape():
    assert shape_of("hc_latch_dice_1") == shape_of("hc_latch_case_1") == SHAPE
    with pytest.raises(SystemExit, match="no characterisation is known for hc_mux_case_1"):
        shape_of("hc_mux_case_1")


@pytest.mark.parametrize("argv, expected", [
    (["tt_1p20V_27C"], "python -m hardcells.characterise tt_1p20V_27C"),
    (["tt_1p20V_27C", "--area", "32.6592", "--workers", "2"], "python -m hardcells.characterise tt_1p20V_27C --area 32.6592"),
])
def test_command_written_into_the_liberty(argv, expected):
    from hardcells.characterise import __main__ as command_line
    from hardcells.characterise.conditions import corners
    parser = command_line.arguments()
    options = parser.parse_args(argv)
    assert command_line.command(options, parser, corners()[options.corner]) == expected
