import numpy as np
import pytest

from hardcells.characterise import celement, liberty
from hardcells.characterise.conditions import LOADS, SLEWS, Corner
from hardcells.characterise.measure import Table
from hardcells.views import liberty_reader, verilog

SHAPE = celement.CElement(("A", "B"), "Y")
TT = Corner("tt_1p20V_27C", "tt", 1.2, 27)


# STIMULUS

def test_each_input_moves_the_output_once_each_way():
    trial, events, window = celement.delay_trial(SHAPE, SLEWS[0], LOADS[0])
    assert sorted(events) == [("A", 0), ("A", 1), ("B", 0), ("B", 1)]
    levels = dict(trial.start)
    for edge in sorted(trial.edges, key=lambda edge: edge.time):
        levels[edge.pin] = edge.level
        if (edge.pin, edge.level) in events and events[edge.pin, edge.level][0] == edge.time:
            assert levels["A"] == levels["B"] == edge.level  # both inputs agree, so the output follows
        else:
            assert levels["A"] != levels["B"]  # the waiting input alone never moves the output


def test_input_states_keep_the_output_standing():
    for pin, when, level in celement.input_states(SHAPE):
        other = "B" if pin == "A" else "A"
        assert when == ("" if level else "!") + other + "&" + ("" if level else "!") + "Y"


def test_leakage_states_hold_only_reachable_outputs():
    assert celement.leakage_states(SHAPE) == [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]


def test_leakage_trial_reaches_a_held_state():
    trial = celement.leakage_trial(SHAPE, 0, 1, 1)
    assert dict(trial.start) == {"A": 1, "B": 1}
    assert [(edge.pin, edge.level) for edge in trial.edges] == [("A", 0)]


# LIBERTY AND VERILOG

def figures(**changes):
    grid = np.outer(np.arange(1, 8), np.arange(1, 8)) * 1e-11
    delay = {pin: {kind: Table([list(SLEWS), list(LOADS)], grid) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
             for pin in SHAPE.inputs}
    values = dict(
        delay=delay,
        energy={pin: {word: Table([list(SLEWS), list(LOADS)], grid * 1e-3) for word in ("rise", "fall")} for pin in SHAPE.inputs},
        capacitance={pin: {"rise": 1.5e-15, "fall": 1.4e-15} for pin in SHAPE.inputs},
        input_energy={("A", "!B&!Y"): {word: Table([list(SLEWS)], np.full(7, 1e-16)) for word in ("rise", "fall")}},
        leakage={"!A&!B&!Y": 1.2e-10, "A&B&Y": 1.4e-10})
    values.update(changes)
    return celement.Figures(**values)


def written(tmp_path, cell_figures, edit=None):
    text = liberty.library("hardcells_tt_1p20V_27C", TT, [liberty.celement_cell("hc_celem_case_1", 2.88 * 7.56, SHAPE, cell_figures)], "a test")
    if edit:
        text = edit(text)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def test_statetable_reads_back(tmp_path):
    cell = liberty_reader.read(written(tmp_path, figures())).cell("hc_celem_case_1")
    table = cell.first("statetable")
    assert table.names == ["A B", "IQ"]
    assert table.get("table") == "L L : - : L, H H : - : H, L H : - : N, H L : - : N"
    assert cell.first("pin", "Y").get("function") == "IQ"
    assert cell.number("cell_leakage_power") == pytest.approx(130)


def test_missing_arc_fails(tmp_path):
    with pytest.raises(liberty.LibertyWriteError):
        written(tmp_path, figures(delay={"A": figures().delay["A"]}))


def test_missing_table_fails(tmp_path):
    delay = figures().delay
    del delay["B"]["cell_fall"]
    with pytest.raises(liberty.LibertyWriteError):
        written(tmp_path, figures(delay=delay))


def test_verilog_of_the_statetable(tmp_path):
    text = verilog.models(written(tmp_path, figures()))["hc_celem_case_1"]
    assert "    casez ({A, B})\n      2'b00: IQ <= 1'b0;\n      2'b11: IQ <= 1'b1;\n    endcase\n" in text
    assert "    (A +=> Y) = (0.040, 0.040);\n    (B +=> Y) = (0.040, 0.040);\n" in text  # second slew times second load, 10 ps each


@pytest.mark.parametrize("row", ["L L : - : L, H H : - : H, R L : - : N", "L L : - : L, H H : L : H", "L : - : L, H H : - : H",
                                 "L L : - : N, H H : - : N"])
def test_statetable_the_writer_cannot_read_fails(tmp_path, row):
    path = written(tmp_path, figures(), lambda text: text.replace("L L : - : L, H H : - : H, L H : - : N, H L : - : N", row))
    with pytest.raises(verilog.VerilogError):
        verilog.models(path)
