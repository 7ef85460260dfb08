"""hc_dff_basic_1: transmission-gate master-slave D flip-flop, the study's reference."""

from hardcells import template as t
from hardcells.layout import Cell, frame
from hardcells.rows import Break, Gate, Row, Slot, build_rows

NAME = "hc_dff_basic_1"
CLASS = "CORE"
WIDTH = 15 * t.SITE_WIDTH

# The rows split the latches by clock phase, so that every transmission gate in a row
# has its NMOS on the same clock: TG1 and TG4 below (NMOS on ckb), TG2 and TG3 above.
LOWER = Row(
    row=0,
    items=[
        Slot("VSS", "VDD"),
        Gate("D", "D", names=("MN_DI", "MP_DI")),
        Slot("dn", "dn", space=0.375),
        Gate("ckb", "ckbb", names=("MN_TG1", "MP_TG1")),
        Slot("m", "m"),
        Break(),
        Slot("VSS", "VDD", at=3.245),
        Gate("sb", "sb", names=("MN_SF", "MP_SF")),
        Slot("sf", "sf", at=4.065),
        Gate("ckb", "ckbb", names=("MN_TG4", "MP_TG4")),
        Slot("s", "s", at=4.905),
        Break(),
        Slot("sb", "sb"),
        Gate("s", "s", names=("MN_S", "MP_S")),
        Slot("VSS", "VDD", space=0.05),
        Gate("sb", "sb", wn=0.74, wp=1.12, names=("MN_Q", "MP_Q")),
        Slot("Q", "Q"),
    ],
    tracks={"ckb": 0, "D": 1, "sb": 1, "ckbb": 2, "Q": 2, "m": 3, "s": 3},
    pins={"D": (0.09, 0.80), "Q": (6.19, 6.90)},
    rise={"m": 2.055, "ckb": 3.245, "ckbb": 3.655, "s": 4.905},
)

UPPER = Row(
    row=1,
    items=[
        Slot("ckb", "ckb"),
        Gate("CLK", "CLK", names=("MN_CKB", "MP_CKB")),
        Slot("VSS", "VDD"),
        Gate("ckb", "ckb", names=("MN_CKBB", "MP_CKBB")),
        Slot("ckbb", "ckbb"),
        Break(),
        Slot("m", "m"),
        Gate("ckbb", "ckb", names=("MN_TG2", "MP_TG2")),
        Slot("mf", "mf"),
        Gate("mb", "mb", names=("MN_MF", "MP_MF")),
        Slot("VSS", "VDD"),
        Gate("m", "m", names=("MN_M", "MP_M")),
        Slot("mb", "mb"),
        Gate("ckbb", "ckb", names=("MN_TG3", "MP_TG3")),
        Slot("s", "s"),
    ],
    tracks={"ckbb": 0, "m": 1, "s": 1, "CLK": 1, "ckb": 2, "mb": 3},
    pins={"CLK": (0.515, 1.225)},
    rise={"m": 2.055, "ckb": 3.245, "ckbb": 3.655, "s": 4.905},
)


def build():
    cell = Cell(NAME, WIDTH)
    frame(cell)
    build_rows(cell, LOWER, UPPER)
    return cell
