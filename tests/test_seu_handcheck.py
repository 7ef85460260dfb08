import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from hardcells.characterise.conditions import Corner
from hardcells.characterise.power import HandCheckError, read_netlist
from hardcells.seu import handcheck
from hardcells.seu.strike import CEILING_FC, Found, Outcome

CASES = Path(__file__).resolve().parent / "cases" / "seu"
CARDS = CASES / "cards"
NODE = CASES / "hand_node.spice"

# Worked out from the two cards at tt with pre_layout=0. The NMOS carries gate charge over
# 0.13 - 2 x 0.01 - 0.02 = 0.09 um and overlaps by 0.02 um with 0.2 fF/um of fringe. The PMOS
# carries it over 0.13 + 0.01 - 2 x 0.01 - 0.02 = 0.10 um and W - 0.05 um, with fringe over
# W + 0.05 um at 0.1 fF/um, and its junctions have a gate edge of W - 0.1 um.
COX = 3.9 * 8.8541878128e-12 / 2e-9
KNOWN = {
    "wiring": 1e-15 + 0.5e-15,
    "gate": COX * 0.5e-6 * 0.09e-6 + COX * 0.95e-6 * 0.10e-6,  # X2 and X3
    "overlap": 2 * (COX * 0.5e-6 * 2e-8 + 2e-16 * 0.5) + 2 * (COX * 0.95e-6 * 2e-8 + 1e-16 * 1.05)
    + COX * 1e-6 * 2e-8 + 2e-16 * 1 + COX * 1.95e-6 * 2e-8 + 1e-16 * 2.05,  # X2 and X3, then X0 and X1
    "junction": (0.2e-12 * 1e-3 + 1e-6 * 2e-11 + 1e-6 * 3e-11)  # drain of X0
    + (0.4e-12 * 1e-3 + 1.1e-6 * 1e-11 + 1.9e-6 * 2e-11),  # source of X1
}


def exactly(value):
    """Tolerance relative only, because the default absolute one of 1e-12 would swallow femtofarads."""
    return pytest.approx(value, rel=1e-9, abs=0)


def cell():
    return read_netlist(NODE)["hc_dff_basic_1"]


def by_kind(parts):
    return {kind: sum(part.farads for part in parts if part.kind == kind) for kind in KNOWN}


def cards_without(folder, name):
    shutil.copytree(CARDS, folder, dirs_exist_ok=True)
    path = folder / handcheck.CARD_FILE
    path.write_text(re.sub(rf"\b{name}\s*=\s*('[^']*'|\S+)", "", path.read_text(), count=1))
    return folder


# HAND SUM
def test_known_node_sums_by_hand():
    parts = handcheck.node_capacitance(cell(), "n", handcheck.Models(CARDS, "tt"))
    assert by_kind(parts) == exactly(KNOWN)
    assert sum(part.farads for part in parts) == exactly(sum(KNOWN.values()))
    assert sorted({part.source for part in parts}) == ["Cw0", "Cw1", "X0", "X1", "X2", "X3"]


def test_corner_multipliers_reach_the_sum():
    tt = sum(part.farads for part in handcheck.node_capacitance(cell(), "n", handcheck.Models(CARDS, "tt")))
    ss = sum(part.farads for part in handcheck.node_capacitance(cell(), "n", handcheck.Models(CARDS, "ss")))
    nmos_channel = COX * 0.5e-6 * 0.09e-6
    assert ss - tt == exactly(nmos_channel * (1 / 1.25 - 1) + 0.5 * 0.4e-12 * 1e-3)


def test_charge_figures():
    assert handcheck.hand_charge(6e-15, 1.2) == exactly(7.2e-15)
    assert handcheck.threshold_charge(6e-15, 0.0, 0.6) == exactly(3.6e-15)
    assert handcheck.threshold_charge(6e-15, 1.2, 0.5) == exactly(4.2e-15)


# WHAT MUST NOT PASS
@pytest.mark.parametrize("name", ["cjorsti", "toxo", "lov", "swjuncap"])
def test_missing_model_parameter_fails(tmp_path, name):
    models = handcheck.Models(cards_without(tmp_path, name), "tt")
    with pytest.raises(HandCheckError, match=f"has no {name}"):
        handcheck.node_capacitance(cell(), "n", models)


@pytest.mark.parametrize("net", ["nx", "VDD"])
def test_missing_net_fails(net):
    with pytest.raises(HandCheckError, match=f"has no net {net}"):
        handcheck.node_capacitance(cell(), net, handcheck.Models(CARDS, "tt"))


def test_missing_corner_section_fails():
    with pytest.raises(HandCheckError, match="no section mos_ff"):
        handcheck.Models(CARDS, "ff")


def test_missing_card_file_fails(tmp_path):
    shutil.copy(CARDS / handcheck.CORNER_FILE, tmp_path)
    with pytest.raises(HandCheckError, match="does not exist"):
        handcheck.Models(tmp_path, "tt")


@pytest.mark.parametrize("old, new, words", [
    ("'2e-09*sg13g2_lv_nmos_toxo'", "'2e-09*sg13g2_lv_nmos_tox'", "has no value"),
    ("'2e-09*sg13g2_lv_nmos_toxo'", "'2e-09*'", "cannot read the expression"),
    ("'2e-09*sg13g2_lv_nmos_toxo'", "'2e-09**2'", "more than plain arithmetic"),
    ("swjuncap      =  3.0", "swjuncap      =  2.0", "hold for 3 only"),
])
def test_garbled_card_fails(tmp_path, old, new, words):
    shutil.copytree(CARDS, tmp_path, dirs_exist_ok=True)
    path = tmp_path / handcheck.CARD_FILE
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(HandCheckError, match=words):
        handcheck.node_capacitance(cell(), "n", handcheck.Models(tmp_path, "tt"))


def test_unread_card_text_fails(tmp_path):
    shutil.copytree(CARDS, tmp_path, dirs_exist_ok=True)
    path = tmp_path / handcheck.CARD_FILE
    path.write_text(path.read_text().replace("cfrw          =  '2e-16 / ng'", "cfrw 2e-16", 1))
    with pytest.raises(HandCheckError, match="cannot read"):
        handcheck.Models(tmp_path, "tt")


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    assert handcheck.main(["--netlist", str(tmp_path / "none.spice"), "--to", str(tmp_path / "run")]) == 1
    assert "cannot compare" in capsys.readouterr().err


# READERS AND THRESHOLD
def test_readers_are_whole_inverters():
    inverters = handcheck.readers(cell(), "n")
    assert {output: [device.name for device in pair] for output, pair in inverters.items()} == {"Q": ["X2", "X3"]}


@pytest.mark.parametrize("old, new, words", [
    ("X2 Q n VSS VSS", "X2 Q n m VSS", "no half of an inverter"),
    ("X3 Q n VDD VDD sg13_lv_pmos", "X3 Q n VSS VSS sg13_lv_nmos", "not one inverter"),
])
def test_reader_that_is_no_inverter_fails(tmp_path, old, new, words):
    path = tmp_path / "reader.spice"
    path.write_text(NODE.read_text().replace(old, new))
    with pytest.raises(HandCheckError, match=words):
        handcheck.readers(read_netlist(path)["hc_dff_basic_1"], "n")


def test_threshold_by_dc_sweep(tmp_path):
    corner = Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
    inverter = handcheck.readers(cell(), "n")["Q"]
    balanced = handcheck.switching_threshold(inverter, corner, tmp_path / "balanced")
    assert 0.4 < balanced < 0.8
    assert "X2 out in vss vss sg13_lv_nmos" in (tmp_path / "balanced" / "deck.sp").read_text()

    # A wider NMOS must pull the threshold down.
    wide = dataclasses.replace(inverter[0], parameters=dict(inverter[0].parameters, w=4e-6))
    assert handcheck.switching_threshold((wide, inverter[1]), corner, tmp_path / "wide") < balanced - 0.05


# SIMULATED FIGURE
def found(charge, errors):
    runs = tuple(Outcome(charge, True, False, (charge * (1 + error),), (charge,)) for error in errors)
    return Found(charge, runs)


@pytest.mark.parametrize("error, accepted", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_measured_charge_limit(error, accepted):
    if accepted:
        assert handcheck.accepted(found(7.5, [0.0, error])) == (7.5, pytest.approx(abs(error)))
    else:
        with pytest.raises(HandCheckError, match="from nominal"):
            handcheck.accepted(found(7.5, [0.0, error]))


def test_no_upset_fails():
    with pytest.raises(HandCheckError, match=f"up to {CEILING_FC:g} fC"):
        handcheck.accepted(Found(None, (Outcome(CEILING_FC, False, False, (CEILING_FC,), (CEILING_FC,)),)))


# BAND
@pytest.mark.parametrize("ratio, inside", [
    (0.6995, False), (0.7005, True), (1.2995, True), (1.3005, False),
])
def test_band_edges(ratio, inside):
    assert handcheck.within_band(ratio * 8.0, 8.0) is inside


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_half_or_twice_the_first_ratio_fails(factor):
    first = 0.92
    assert handcheck.within_band(first, 1.0)
    assert not handcheck.within_band(first * factor, 1.0)


@pytest.mark.parametrize("simulated, hand", [(0.0, 8.0), (7.6, 0.0), (float("nan"), 8.0)])
def test_non_positive_charge_fails(simulated, hand):
    with pytest.raises(HandCheckError, match="positive"):
        handcheck.within_band(simulated, hand)
