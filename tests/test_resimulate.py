from pathlib import Path

import pytest

from hardcells.characterise import resimulate
from hardcells.characterise.conditions import Corner
from hardcells.characterise.liberty_delay import slew_share
from hardcells.characterise.resimulate import Point, ResimulationError
from hardcells.views import liberty_reader as liberty
from hardcells.views.liberty_reader import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
NETLIST = CASES / "hc_latch_case_1.spice"
LIBERTY = CASES / "latch" / "hardcells_tt_1p20V_27C.lib"
CASE = Point(cell="hc_latch_case_1")
TT = Corner("tt_1p20V_27C", "tt", 1.2, 27)


# COMPARISON

@pytest.mark.parametrize("simulated, passes", [(1372.4 - 68.6, True), (1372.4 - 68.7, False),
                                               (1372.4 + 68.6, True), (1372.4 + 68.7, False)])
def test_five_percent_of_the_table_either_way(simulated, passes):
    # 5 % of 1372.4 ps is 68.62 ps.
    assert resimulate.agrees(1372.4e-12, simulated * 1e-12) is passes


@pytest.mark.parametrize("simulated, passes", [(21.99, True), (22.01, False), (18.01, True), (17.99, False)])
def test_two_picoseconds_where_five_percent_is_less(simulated, passes):
    assert resimulate.agrees(20e-12, simulated * 1e-12) is passes


def test_committed_figure_of_the_fault_fails():
    assert not resimulate.agrees(1372.4e-12, 1543.6e-12)


@pytest.mark.parametrize("table, simulated", [(0.0, 1e-9), (1e-9, -1e-12)])
def test_delay_that_is_not_positive_fails(table, simulated):
    with pytest.raises(ResimulationError):
        resimulate.agrees(table, simulated)


# NGSPICE OUTPUT

GOOD = "delay = 1.5e-09 targ= 2.15e-08 trig= 2.0e-08\nresult before 5.4E-07\nresult after 1.08\nresult delay 1.5424E-09\n"


def test_results_are_read():
    assert resimulate.results(GOOD) == {"before": 5.4e-7, "after": 1.08, "delay": pytest.approx(1.5424e-9)}


@pytest.mark.parametrize("text", [GOOD.replace("result delay 1.5424E-09\n", ""),
                                  GOOD.replace("1.5424E-09", "delay"),
                                  GOOD.replace("1.5424E-09", "nan"),
                                  GOOD + "result delay 1.6e-09\n",
                                  ""])
def test_missing_garbled_or_doubled_results_fail(text):
    with pytest.raises(ResimulationError):
        resimulate.results(text)


@pytest.mark.parametrize("before, passes", [(0.0239, True), (0.0241, False), (-0.0241, False)])
def test_output_must_stand_settled_at_0_before_the_edge(before, passes):
    found = {"before": before, "after": 1.2, "delay": 1e-9}
    if passes:
        assert resimulate.settled(found, 1.2) == 1e-9
    else:
        with pytest.raises(ResimulationError):
            resimulate.settled(found, 1.2)


@pytest.mark.parametrize("found", [{"before": 0.0, "after": 1.17, "delay": 1e-9},
                                   {"before": 0.0, "after": 1.2, "delay": 0.0}])
def test_output_that_does_not_reach_the_supply_or_no_delay_fails(found):
    with pytest.raises(ResimulationError):
        resimulate.settled(found, 1.2)


# LIBERTY

def test_edge_from_the_slew_thresholds():
    library = liberty.read(LIBERTY)
    assert 18.6e-12 / slew_share(library) == pytest.approx(31e-12)


def test_delay_threshold_other_than_50_fails(tmp_path, capsys):
    changed = tmp_path / "case.lib"
    changed.write_text(LIBERTY.read_text().replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 40;"))
    assert check(tmp_path, **{"--liberty": changed}) == 1
    assert "output_threshold_pct_rise is not 50" in capsys.readouterr().err


def test_table_point_is_the_grid_value():
    # cell_rise of the GATE rising_edge arc, first row, last column.
    assert resimulate.table_delay(liberty.read(LIBERTY), CASE) == pytest.approx(0.93271e-9)


def test_cell_without_the_arc_fails():
    with pytest.raises(LibertyError):
        resimulate.table_delay(liberty.read(LIBERTY), Point(cell="hc_latch_case_1", enable="D"))


# DECK

def test_deck_drives_the_event_and_loads_the_output():
    text = resimulate.deck(NETLIST, TT, CASE, 31e-12)
    assert "xdut d gate q vdd vss hc_latch_case_1" in text
    # GATE rises through 0.6 V at 20 ns in a 31 ps ramp.
    assert text.count("1.998450e-08 0 2.001550e-08 1.2)") == 1
    assert "cload q 0 3.000000e-13" in text


def test_netlist_without_the_enable_port_fails(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text(NETLIST.read_text().replace("D GATE Q VDD VSS", "D EN Q VDD VSS"))
    with pytest.raises(ResimulationError):
        resimulate.deck(netlist, TT, CASE, 31e-12)


# WHOLE CHECK IN NGSPICE
# The case latch, characterised with its output settled, agrees within 0.2 ps at this point.

def check(tmp_path, **changes):
    options = {"--cell": "hc_latch_case_1", "--netlist": NETLIST, "--liberty": LIBERTY, "--corner": "tt_1p20V_27C",
               "--runs": tmp_path / "runs"} | changes
    return resimulate.main([str(part) for pair in options.items() for part in pair])


def test_case_latch_agrees_with_its_table(tmp_path, capsys):
    assert check(tmp_path) == 0
    assert "PASS" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    assert check(tmp_path, **{"--netlist": tmp_path / "missing.spice"}) == 1


def test_liberty_of_another_corner_fails(tmp_path):
    assert check(tmp_path, **{"--corner": "ss_1p08V_125C"}) == 1


def test_missing_liberty_fails(tmp_path):
    assert check(tmp_path, **{"--liberty": tmp_path / "missing.lib"}) == 1
