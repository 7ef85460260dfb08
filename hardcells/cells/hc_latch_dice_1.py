"""hc_latch_dice_1: DICE latch with a clocked ring and two gate chains, transparent while GATE is high."""

from hardcells import template as t
from hardcells.layout import Cell, frame
from hardcells.rows import Break, Gate, Row, Slot, build_rows, well_tie_openings

NAME = "hc_latch_dice_1"
CLASS = "CORE"
WIDTH = 21 * t.SITE_WIDTH

# Chain 1 and the devices of na take the left half, chain 2 and those of nc the right
# half, each chain in the other row from its node. In each node's four columns the NMOS
# run WD, WG, H, ring and the PMOS the reverse, so the write and hold gates pair up on one
# chain net each and are fed in GatPoly from the chain below or above them.
COLUMNS = {
    "nb": (0.645, 8.755), "nd": 1.185, "gbb1": 1.695, "gb1": 2.54,
    "dn": 4.235, "GATE": 4.715, "na": 5.195, "nc": 5.675,
    "gb2": 7.37, "gbb2": 8.215,
}

LOWER = Row(
    row=0,
    items=[
        Slot("VSS", "VDD", at=0.93),
        Gate("dn", "nd", names=("MN_WDA", "MP_A")),
        Slot("wna", "hpa", space=-0.135),
        Gate("gbb1", "gbb1", names=("MN_WGA", "MP_HA"), space=-0.135),
        Slot("na", "na"),
        Gate("gb1", "gb1", names=("MN_HA", "MP_WGA"), space=0.065),
        Slot("hna", "wpa", space=-0.135),
        Gate("nb", "dn", names=("MN_A", "MP_WDA"), space=-0.135),
        Slot("VSS", "VDD"),
        Gate("nc", "na", names=("MN_B", "MP_B")),
        Slot("nb", "nb"),
        Break(),
        Slot("gb2", "gb2", at=6.47),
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
        Gate("nb", "nb", wn=0.96, wp=1.24, names=("MN_Q", "MP_Q")),
        Slot("VSS", "VDD"),
        Break(),
        Slot("gbb1", "gbb1", at=2.15),
        Gate("gb1", "gb1", wn=0.74, wp=1.12, names=("MN_G1BB", "MP_G1BB")),
        Slot("VSS", "VDD"),
        Gate("GATE", "GATE", wn=0.74, wp=1.12, names=("MN_G1B", "MP_G1B")),
        Slot("gb1", "gb1"),
        Break(),
        Slot("nd", "nd", at=5.96),
        Gate("na", "nc", names=("MN_D", "MP_D")),
        Slot("VSS", "VDD"),
        Gate("nd", "dn", names=("MN_C", "MP_WDC")),
        Slot("hnc", "wpc", space=-0.135),
        Gate("gb2", "gb2", names=("MN_HC", "MP_WGC"), space=-0.135),
        Slot("nc", "nc"),
        Gate("gbb2", "gbb2", names=("MN_WGC", "MP_HC"), space=0.065),
        Slot("wnc", "hpc", space=-0.135),
        Gate("dn", "nb", names=("MN_WDC", "MP_C"), space=-0.105),
        Slot("VSS", "VDD"),
        Gate("D", "D", names=("MN_DI", "MP_DI")),
        Slot("dn", "dn"),
    ],
    tracks={"nd": 0, "na": 1, "dn": 2, "nc": 3, "GATE": 1, "gb1": 2, "gbb1": 3, "D": 0, "Q": 0},
    pins={"Q": (0.1, 0.875), "GATE": (2.41, 3.18), "D": (8.05, 9.4)},
    poly=COLUMNS,
)


def build():
    cell = Cell(NAME, WIDTH)
    frame(cell, skip_well_tie=well_tie_openings(LOWER))
    build_rows(cell, LOWER, UPPER)
    return cell
