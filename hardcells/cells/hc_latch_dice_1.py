"""hc_latch_dice_1: DICE latch with a clocked ring and two gate chains, transparent while GATE is high."""

from hardcells import template as t
from hardcells.rows import Break, Gate, Row, Slot, row_cell

NAME = "hc_latch_dice_1"
CLASS = "CORE"
WIDTH = 20 * t.SITE_WIDTH

# Chain 1 and the devices of na take the left half, chain 2 and those of nc the right
# half, each chain in the other row from its node. In each node's four columns the NMOS
# run WD, WG, H, ring and the PMOS the reverse, so the write and hold gates pair up on one
# chain net each and are fed in GatPoly from the chain below or above them.
COLUMNS = {
    "nb": (0.51, 8.315), "nd": 1.05, "gbb1": 1.56, "gb1": 2.34,
    "dn": 4.035, "GATE": 4.515, "na": 4.995, "nc": 5.67,
    "gb2": 7.025, "gbb2": 7.805,
}

LOWER = Row(
    row=0,
    items=[
        Slot("VSS", "VDD", at=0.795),
        Gate("dn", "nd", names=("MN_WDA", "MP_A")),
        Slot("wna", "hpa", space=-0.135),
        Gate("gbb1", "gbb1", names=("MN_WGA", "MP_HA"), space=-0.135),
        Slot("na", "na"),
        Gate("gb1", "gb1", names=("MN_HA", "MP_WGA")),
        Slot("hna", "wpa", space=-0.135),
        Gate("nb", "dn", names=("MN_A", "MP_WDA"), space=-0.135),
        Slot("VSS", "VDD"),
        Gate("nc", "na", names=("MN_B", "MP_B")),
        Slot("nb", "nb"),
        Break(),
        Slot("gb2", "gb2", at=6.125),
        Gate("GATE", "GATE", wn=0.74, wp=1.12, names=("MN_G2B", "MP_G2B")),
        Slot("VSS", "VDD"),
        Gate("gb2", "gb2", wn=0.74, wp=1.12, names=("MN_G2BB", "MP_G2BB")),
        Slot("gbb2", "gbb2"),
    ],
    tracks={"nb": 0, "nc": 1, "dn": 2, "na": 3, "GATE": 2, "gb2": 1, "gbb2": 3},
    poly=COLUMNS,
)

UPPER = Row(
    row=1,
    items=[
        Slot("Q", "Q"),
        Gate("nb", "nb", wn=0.96, wp=1.24, names=("MN_Q", "MP_Q"), space=-0.135),
        Slot("VSS", "VDD"),
        Break(),
        Slot("gbb1", "gbb1", at=1.95),
        Gate("gb1", "gb1", wn=0.74, wp=1.12, names=("MN_G1BB", "MP_G1BB")),
        Slot("VSS", "VDD"),
        Gate("GATE", "GATE", wn=0.74, wp=1.12, names=("MN_G1B", "MP_G1B")),
        Slot("gb1", "gb1"),
        Break(),
        Slot("nd", "nd", at=5.28),
        Gate("na", "nc", names=("MN_D", "MP_D")),
        Slot("VSS", "VDD"),
        Gate("nd", "dn", names=("MN_C", "MP_WDC"), space=0.335),
        Slot("hnc", "wpc", space=-0.135),
        Gate("gb2", "gb2", names=("MN_HC", "MP_WGC"), space=-0.135),
        Slot("nc", "nc"),
        Gate("gbb2", "gbb2", names=("MN_WGC", "MP_HC")),
        Slot("wnc", "hpc", space=-0.135),
        Gate("dn", "nb", names=("MN_WDC", "MP_C"), space=-0.135),
        Slot("VSS", "VDD"),
        Gate("D", "D", names=("MN_DI", "MP_DI")),
        Slot("dn", "dn"),
    ],
    tracks={"nd": 0, "na": 1, "GATE": 1, "dn": 2, "nc": 3, "gb1": 2, "gbb1": 3, "D": 0, "Q": 1},
    pins={"Q": (0.1, 0.82), "GATE": (2.21, 2.98), "D": (7.675, 8.955)},
    poly=COLUMNS,
)


def build():
    return row_cell(NAME, WIDTH, LOWER, UPPER)
