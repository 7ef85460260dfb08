import re
from pathlib import Path

import pytest

from hardcells import template as t

ROOT = Path(__file__).resolve().parents[1]
SOURCE = (ROOT / "hardcells" / "template.py").read_text()


def rebuilt_with(**rules):
    """The template module evaluated again with some rule values changed."""
    text = SOURCE
    for name, value in rules.items():
        text, count = re.subn(rf"^{name} = [0-9.]+", f"{name} = {value}", text, flags=re.M)
        assert count == 1, name
    namespace = {}
    exec(compile(text, "template.py", "exec"), namespace)
    return namespace


def test_bands_match_the_plan():
    assert t.NMOS_CHANNEL == (0.48, 1.44)
    assert t.NMOS_DIFF == (0.36, 1.44)
    assert t.PMOS_CHANNEL == (2.06, 3.30)
    assert t.PMOS_DIFF == (2.06, 3.42)
    assert (t.PSD_BOTTOM, t.PSD_TOP) == (1.76, 3.60)
    assert t.SUB_TIE_PSD == (-0.18, 0.18)
    assert (t.NMOS_MAX_FINGER, t.PMOS_MAX_FINGER) == (0.96, 1.24)
    assert t.band("n", 1) == (6.12, 7.08)
    assert t.band("p", 1, "diff") == (4.14, 5.50)


@pytest.mark.parametrize("rule, value, edge, expected", [
    ("PSD_J", 0.40, lambda m: m["NMOS_CHANNEL"][0], 0.58),
    ("ACT_B", 0.25, lambda m: m["NMOS_DIFF"][0], 0.40),
    ("PSD_D", 0.25, lambda m: m["NMOS_DIFF"][0], 0.43),
    ("ACT_B", 0.25, lambda m: m["PMOS_DIFF"][1], 3.38),
    ("PSD_C", 0.22, lambda m: m["PMOS_DIFF"][1], 3.38),
    ("PSD_I", 0.40, lambda m: m["PMOS_CHANNEL"][1], 3.20),
    ("PSD_I", 0.40, lambda m: m["PMOS_CHANNEL"][0], 2.16),
    ("NW_C", 0.41, lambda m: m["PMOS_DIFF"][0], 2.16),
    ("NW_D", 0.41, lambda m: m["NMOS_DIFF"][1], 1.34),
    ("M2_E", 0.21, lambda m: m["KEEPOUT_HALF"], 0.355),
    ("M2_C1", 0.10, lambda m: m["KEEPOUT_HALF"], 0.435),
])
def test_each_edge_follows_its_rule(rule, value, edge, expected):
    assert edge(rebuilt_with(**{rule: value})) == pytest.approx(expected)


def test_each_rule_is_stated_once():
    for name in ("ACT_B", "PSD_C", "PSD_I", "PSD_J", "NW_C", "NW_D", "M2_C1", "M2_E"):
        assert len(re.findall(rf"^{name} = ", SOURCE, flags=re.M)) == 1


def lef_rects(text, macro, pin):
    block = re.search(rf"MACRO {macro}\n(.*?)\nEND {macro}", text, re.S).group(1)
    pin_block = re.search(rf"PIN {pin}\n(.*?)END {pin}", block, re.S).group(1)
    return [tuple(float(v) for v in m.groups())
            for m in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", pin_block)]


def test_site_lef_equals_template():
    text = (ROOT / "lef" / "hc_site.lef").read_text()
    assert f"SITE {t.SITE_NAME}" in text
    assert re.search(r"SIZE 0\.48 BY 7\.56 ;", text)
    assert "SYMMETRY X Y ;" in text and "CLASS CORE ;" in text


@pytest.mark.parametrize("cell", ["hc_tap_dh", "hc_fill_dh", "hc_dff_basic_1"])
def test_cell_lef_rails_equal_template(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    width, height = float(size.group(1)), float(size.group(2))
    assert height == pytest.approx(t.HEIGHT)
    assert (width / t.SITE_WIDTH) == pytest.approx(round(width / t.SITE_WIDTH))
    assert f"SITE {t.SITE_NAME} ;" in text
    vss = lef_rects(text, cell, "VSS")
    vdd = lef_rects(text, cell, "VDD")
    for y0, y1 in t.VSS_RAILS:
        assert (0, y0, width, y1) in [tuple(round(v, 3) for v in r) for r in vss]
    assert (0, t.VDD_RAIL[0], width, t.VDD_RAIL[1]) in [tuple(round(v, 3) for v in r) for r in vdd]


def signal_pins(text):
    for match in re.finditer(r"PIN (\S+)\n(.*?)END \1", text, re.S):
        if "USE SIGNAL" in match.group(2):
            rects = [tuple(float(v) for v in m.groups())
                     for m in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", match.group(2))]
            yield match.group(1), rects


def track_lines():
    return t.m1_tracks(0) + t.m1_tracks(1)


@pytest.mark.parametrize("cell", ["hc_dff_basic_1"])
def test_each_pin_has_a_via1_landing_on_a_metal1_track(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    pins = dict(signal_pins(text))
    assert set(pins) == {"CLK", "D", "Q"}
    for name, rects in pins.items():
        landings = [r for r in rects
                    if r[2] - r[0] >= t.PIN_MIN_SPAN - 1e-9 and r[3] - r[1] >= t.PIN_MIN_HEIGHT - 1e-9
                    and any(r[1] <= y <= r[3] for y in track_lines())]
        assert landings, name


def test_track_lines_follow_the_platform_pitch():
    assert t.m1_tracks(0)[:3] == [0.48, 0.96, 1.44]
    assert t.m1_tracks(1)[:3] == [7.08, 6.60, 6.12]
