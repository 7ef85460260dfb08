"""hc_celem_1: two-input C-element with a weak keeper and an output inverter."""

from hardcells import template as t
from hardcells.layout import Cell, frame
from hardcells.rows import Gate, Row, Slot, build_rows

NAME = "hc_celem_1"
CLASS = "CORE"
WIDTH = 7 * t.SITE_WIDTH

KEEPER_LENGTH = 1.80

# The stack and the keeper's storage inverter share the lower row. The weak inverter and
# the output inverter take the upper row, where the long keeper gate sets the cell's width.
# yb crosses the rail between the PMOS contacts of its two slots, and k from its slot
# below to its track above.
LOWER = Row(
    row=0,
    items=[
        Slot("yb", "yb"),
        Gate("A", "A", names=("MN_A", "MP_A")),
        Slot("nstack", "pstack", space=-0.135),
        Gate("B", "B", names=("MN_B", "MP_B"), space=-0.135),
        Slot("VSS", "VDD"),
        Gate("yb", "yb", names=("MN_KF", "MP_KF")),
        Slot("k", "k"),
    ],
    tracks={"yb": 0, "A": 1, "B": 2},
    pins={"A": (0.515, 1.225), "B": (1.085, 1.795)},
    rise={"yb": 0.255, "k": 2.055},
)

UPPER = Row(
    row=1,
    items=[
        Slot("yb", "yb"),
        Gate("k", "k", length=KEEPER_LENGTH, names=("MN_KB", "MP_KB")),
        Slot("VSS", "VDD"),
        Gate("yb", "yb", wn=0.74, wp=1.12, names=("MN_Y", "MP_Y")),
        Slot("Y", "Y"),
    ],
    tracks={"Y": 0, "k": 1, "yb": 2},
    pins={"Y": (2.56, 3.27)},
    rise={"yb": 0.255, "k": 2.055},
)


def build():
    cell = Cell(NAME, WIDTH)
    frame(cell)
    build_rows(cell, LOWER, UPPER)
    return cell
