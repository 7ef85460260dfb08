"""hc_celem_1: two-input C-element with a weak keeper and an output inverter."""

from hardcells import template as t
from hardcells.rows import Gate, Row, Slot, row_cell

NAME = "hc_celem_1"
CLASS = "CORE"
WIDTH = 7 * t.SITE_WIDTH

KEEPER_LENGTH = 1.80

# The stack shares the lower row with the output inverter, and the keeper's two inverters
# take the upper row, where the long keeper gate sets the cell's width. The output inverter
# and the keeper's storage inverter stand at the same x, so yb runs as one gate across the
# VDD rail through an opening of the well tie, and k stays in the upper row.
LOWER = Row(
    row=0,
    items=[
        Slot("Y", "Y"),
        Gate("yb", "yb", wn=0.74, wp=1.12, names=("MN_Y", "MP_Y")),
        Slot("VSS", "VDD"),
        Gate("B", "B", names=("MN_B", "MP_B")),
        Slot("nstack", "pstack", space=-0.135),
        Gate("A", "A", names=("MN_A", "MP_A"), space=-0.135),
        Slot("yb", "yb"),
    ],
    tracks={"Y": 0, "A": 0, "B": 1, "yb": 2},
    pins={"Y": (0.10, 0.81), "A": (1.085, 1.795), "B": (0.60, 1.31)},
    poly={"yb": 0.645},
)

UPPER = Row(
    row=1,
    items=[
        Slot("k", "k"),
        Gate("yb", "yb", names=("MN_KF", "MP_KF")),
        Slot("VSS", "VDD"),
        Gate("k", "k", length=KEEPER_LENGTH, names=("MN_KB", "MP_KB")),
        Slot("yb", "yb"),
    ],
    tracks={"k": 1, "yb": 2},
    poly={"yb": 0.645},
)


def build():
    return row_cell(NAME, WIDTH, LOWER, UPPER)
