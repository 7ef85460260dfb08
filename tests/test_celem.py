import re
from pathlib import Path

from hardcells.cells.hc_celem_1 import LOWER, UPPER
from hardcells.rows import Gate

CDL = Path(__file__).resolve().parents[1] / "cells" / "hc_celem_1" / "hc_celem_1.cdl"


def devices():
    found = {}
    for line in CDL.read_text().splitlines():
        if line[:1].upper() != "M":
            continue
        words = line.split()
        sizes = {w.split("=")[0].upper(): float(w.split("=")[1].rstrip("uU")) for w in words if "=" in w}
        found[words[0]] = (words[1:5], words[5], sizes["W"], sizes["L"])
    return found


def test_ten_kit_transistors():
    found = devices()
    assert len(found) == 10
    assert {model for _, model, _, _ in found.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_ports_in_the_kit_order():
    header = re.search(r"^\.SUBCKT (\S+) (.*)$", CDL.read_text(), re.M | re.I)
    assert header.group(1) == "hc_celem_1"
    assert header.group(2).split() == ["A", "B", "Y", "VDD", "VSS"]


def test_stack_at_storage_sizes_and_keeper_longer_than_the_least():
    found = devices()
    for name in ("MN_A", "MN_B", "MP_A", "MP_B", "MN_KF", "MP_KF"):
        width = 0.30 if name.startswith("MN") else 0.70
        assert found[name][2:] == (width, 0.13), name
    assert found["MN_KB"][3] == found["MP_KB"][3] > 0.13


def test_placement_names_every_transistor_once_at_its_size():
    placed = {}
    for row in (LOWER, UPPER):
        for item in row.items:
            if isinstance(item, Gate):
                for name, width in zip(item.names, (item.wn, item.wp)):
                    assert name not in placed, name
                    placed[name] = (width, item.length)
    assert placed == {name: (width, length) for name, (_, _, width, length) in devices().items()}
