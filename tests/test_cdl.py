import re
from pathlib import Path

from hardcells.cells.hc_dff_basic_1 import LOWER, UPPER
from hardcells.rows import Gate

CDL = Path(__file__).resolve().parents[1] / "cells" / "hc_dff_basic_1" / "hc_dff_basic_1.cdl"


def devices():
    return [line.split() for line in CDL.read_text().splitlines() if line[:1].upper() == "M"]


def test_twenty_four_transistors():
    assert len(devices()) == 24


def test_kit_devices_at_minimum_length():
    for words in devices():
        assert words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"), words[0]
        length = [w for w in words if w.upper().startswith("L=")]
        assert length and re.fullmatch(r"L=0\.13u", length[0], re.I), words[0]


def test_one_clock_pin():
    header = re.search(r"^\.SUBCKT (\S+) (.*)$", CDL.read_text(), re.M | re.I)
    assert header.group(2).split() == ["CLK", "D", "Q", "VDD", "VSS"]


def test_placement_names_every_transistor_once_at_its_width():
    widths = {}
    for row in (LOWER, UPPER):
        for item in row.items:
            if isinstance(item, Gate):
                for name, width in zip(item.names, (item.wn, item.wp)):
                    assert name not in widths, name
                    widths[name] = width
    schematic = {}
    for words in devices():
        width = [w for w in words if w.upper().startswith("W=")][0]
        schematic[words[0]] = float(width[2:].rstrip("uU"))
    assert widths == schematic
