import re
from pathlib import Path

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
