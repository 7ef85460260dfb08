import re
from pathlib import Path

import pytest

from hardcells import keeper
from hardcells.keeper import Judgement, KeeperError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "keeper"
COLD_FS = next(corner for corner in keeper.CORNERS if corner.name == "fs_1p08V_m40C")


def results(**changes):
    values = keeper.read_results((CASES / "fs_1p08V_m40C.txt").read_text())
    values.update(changes)
    return values


def currents_for(fall_margin, rise_margin, keeper_current=1.0):
    """fall, rise and keeper currents that give these margins."""
    return dict(fall_keeper=keeper_current, fall=keeper_current * (1 - fall_margin),
                rise_keeper=-keeper_current, rise=keeper_current * (rise_margin - 1))


# NETLIST

def test_schematic_becomes_an_ngspice_subcircuit():
    text = keeper.spice_netlist((ROOT / "cells" / "hc_celem_1" / "hc_celem_1.cdl").read_text())
    devices = [line for line in text.splitlines() if line[:1] in "MX"]
    assert len(devices) == 10
    assert all(line.startswith("X") for line in devices)
    assert text.splitlines()[0].split()[2:] == ["A", "B", "Y", "VDD", "VSS"]
    assert text.rstrip().endswith(".ENDS")


@pytest.mark.parametrize("cdl, message", [
    ("* nothing here\n", "no .SUBCKT"),
    (".SUBCKT hc_celem_1 A B Y VDD VSS\nMN_A yb A n VSS sg13_lv_nmos W=0.30u L=0.13u\n", "no complete"),
    (".SUBCKT hc_celem_1 A B Y VDD VSS\nMN_A yb A n VSS nmos W=0.30u L=0.13u\n.ENDS\n", "not understood"),
    (".SUBCKT hc_celem_1\n.ENDS\n", "no ports"),
])
def test_broken_schematic_fails(cdl, message):
    with pytest.raises(KeeperError, match=message):
        keeper.spice_netlist(cdl)


def test_corner_lines_name_the_kit_section():
    assert keeper.corner_lines(COLD_FS) == ".lib cornerMOSlv.lib mos_fs\n.temp -40\n.param vdd=1.08\n"


def test_deck_prints_every_result():
    deck = (ROOT / "cells" / "hc_celem_1" / "keeper.sp").read_text()
    printed = re.findall(r'(?m)^echo "result (\w+) = ', deck)
    assert sorted(printed) == sorted(keeper.RESULTS)


# RESULTS

def test_run_log_gives_the_margins():
    judgement = keeper.judge(COLD_FS, results())
    assert judgement.fall_margin == pytest.approx((9.97955e-6 + 3.2813e-5) / 9.97955e-6)
    assert judgement.rise_margin == pytest.approx((1.68016e-5 + 2.36983e-5) / 2.36983e-5)
    assert judgement.problems == []


def test_result_missing_fails():
    text = (CASES / "fs_1p08V_m40C.txt").read_text()
    with pytest.raises(KeeperError, match="no result for threshold"):
        keeper.read_results(re.sub(r"(?m)^result threshold .*\n", "", text))


def test_empty_result_fails():
    with pytest.raises(KeeperError, match="rise_delay is not a number"):
        keeper.read_results((CASES / "no_delay.txt").read_text())


@pytest.mark.parametrize("text", ["nan", "inf", "1.2.3", "abc"])
def test_garbled_result_fails(text):
    log = (CASES / "fs_1p08V_m40C.txt").read_text().replace("result low = 1.02948E-08", f"result low = {text}")
    with pytest.raises(KeeperError, match="result low"):
        keeper.read_results(log)


def test_run_at_another_supply_fails():
    with pytest.raises(KeeperError, match="not 1.08 V"):
        keeper.judge(COLD_FS, results(supply=1.2))


def test_threshold_outside_the_supply_fails():
    with pytest.raises(KeeperError, match="outside the supply"):
        keeper.judge(COLD_FS, results(threshold=1.1))


@pytest.mark.parametrize("name", ["fall_keeper", "rise_keeper"])
def test_keeper_current_of_the_wrong_sign_fails(name):
    values = results()
    values[name] = -values[name]
    with pytest.raises(KeeperError, match="wrong sign"):
        keeper.judge(COLD_FS, values)


# BOUNDS

@pytest.mark.parametrize("direction", ["fall", "rise"])
@pytest.mark.parametrize("margin, passes", [(keeper.MARGIN, True), (keeper.MARGIN - 0.005, False)])
def test_margin_at_the_bound_and_just_under(direction, margin, passes):
    margins = {"fall_margin": 3.0, "rise_margin": 3.0, f"{direction}_margin": margin}
    judgement = keeper.judge(COLD_FS, results(**currents_for(margins["fall_margin"], margins["rise_margin"])))
    assert getattr(judgement, f"{direction}_margin") == pytest.approx(margin)
    assert (judgement.problems == []) is passes


@pytest.mark.parametrize("name, rail", [("held_low", 0), ("low", 0), ("high", 1), ("held_high", 1)])
def test_output_just_off_its_rail_fails(name, rail):
    limit = keeper.LEVEL * 1.08 if rail == 0 else (1 - keeper.LEVEL) * 1.08
    step = 0.005 if rail == 0 else -0.005
    assert keeper.judge(COLD_FS, results(**{name: limit - step})).problems == []
    problems = keeper.judge(COLD_FS, results(**{name: limit + step})).problems
    assert len(problems) == 1 and name.replace("_", " ") in problems[0]


def test_delay_that_is_not_positive_fails():
    assert keeper.judge(COLD_FS, results(fall_delay=0.0)).problems == ["fall delay 0 s"]


def judged(corner, fall, rise):
    return Judgement(corner, 0.5, fall, rise, 1e-10, 1e-10, [])


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    found = [judged("first", 3.0, 1.8), judged("second", 1.7, 2.5)][::order]
    assert keeper.least(found) == (1.7, "second", "fall")
    found = [judged("first", 2.0, 1.6), judged("second", 1.9, 1.65)][::order]
    assert keeper.least(found) == (1.6, "first", "rise")


def test_least_of_nothing_fails():
    with pytest.raises(KeeperError, match="no corner"):
        keeper.least([])


# RUNS

def test_missing_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(keeper, "SCHEMATIC", tmp_path / "none.cdl")
    assert keeper.main(["--to", str(tmp_path / "runs")]) == 1


def test_missing_kit_settings_fail(tmp_path, monkeypatch):
    monkeypatch.setattr("hardcells.characterise.spice.SPICEINIT", tmp_path / "none")
    with pytest.raises(KeeperError, match="settings are missing"):
        keeper.run(COLD_FS, tmp_path / "run", ROOT / keeper.DECK, ROOT / keeper.SCHEMATIC)
