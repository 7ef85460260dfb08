"""hc_latch_dice_1_alt: DICE latch with an unclocked ring and two gate chains, the study form of hc_latch_dice_1."""

from hardcells import template as t
from hardcells.rows import Break, Gate, Row, Slot, row_cell

NAME = "hc_latch_dice_1_alt"
CLASS = "CORE"
WIDTH = 27 * t.SITE_WIDTH

# The PMOS write devices (1.68 um) are folded into two fingers of 0.84 um. Each written
# node's own row holds its NMOS, its ring devices and one finger of each PMOS write device,
# and the other row holds the second fingers at the same x. dn and the chain net then
# cross the rail in GatPoly from gate to gate, and the inner node of the PMOS stack (wpa,
# wpc) crosses as a P+ bridge with no contact. Chain 1 is placed at the upper left and
# chain 2 at the lower right, so their drains are more than 8 um apart in x.
NA = 2.6        # first slot of the group of na, in both rows
NC = 7.64       # the nc slot of the group of nc, in both rows

COLUMNS = {
    "GATE": 1.84, "gbb1": 2.31,
    "dn": (2.855, 8.88), "gb1": 3.635, "nd": 4.415,
    "na": 5.61, "nc": 6.01,
    "nb": 7.25, "gb2": 8.10,
    "gbb2": 11.40,
}
BRIDGES = {"wpa": (3.17, 3.32), "wpc": (8.415, 8.565)}

LOWER = Row(
    row=0,
    items=[
        Slot("VSS", "VDD", at=NA),
        Gate("dn", "dn", wn=0.90, wp=0.84, names=("MN_WDA", "MP_WDA")),
        Slot("wna", "wpa"),
        Gate("gbb1", "gb1", wn=0.90, wp=0.84, names=("MN_WGA", "MP_WGA")),
        Slot("na", "na"),
        Gate("nb", "nd", names=("MN_A", "MP_A")),
        Slot("VSS", "VDD"),
        Gate("nc", "na", names=("MN_B", "MP_B")),
        Slot("nb", "nb"),
        Break(),
        Slot("VSS", "VDD", at=6.30),
        Gate("nb", "nb", wn=0.96, wp=1.24, names=("MN_Q", "MP_Q")),
        Slot("Q", "Q"),
        Break(),
        Slot(None, "nc", at=NC),
        Gate(None, "gb2", wp=0.84, names=(None, "MP_WGC"), space=0.07),
        Slot(None, "wpc"),
        Gate(None, "dn", wp=0.84, names=(None, "MP_WDC")),
        Slot(None, "VDD"),
        Break(),
        Slot("gb2", "gb2"),
        Gate("GATE", "GATE", wn=0.74, wp=1.12, names=("MN_G2B", "MP_G2B")),
        Slot("VSS", "VDD"),
        Gate("gb2", "gb2", wn=0.74, wp=1.12, names=("MN_G2BB", "MP_G2BB")),
        Slot("gbb2", "gbb2"),
    ],
    tracks={"nc": 0, "GATE": 1, "gbb1": 2, "nb": 2, "gb2": 2, "na": 3, "Q": 3, "gbb2": 3},
    pins={"Q": (6.3, 7.3)},
    poly=COLUMNS,
    bridge=BRIDGES,
)

UPPER = Row(
    row=1,
    items=[
        Slot("gbb1", "gbb1"),
        Gate("gb1", "gb1", wn=0.74, wp=1.12, names=("MN_G1BB", "MP_G1BB")),
        Slot("VSS", "VDD"),
        Gate("GATE", "GATE", wn=0.74, wp=1.12, names=("MN_G1B", "MP_G1B")),
        Slot("gb1", "gb1"),
        Break(),
        Slot(None, "VDD", at=NA),
        Gate(None, "dn", wp=0.84, names=(None, "MP_WDA")),
        Slot(None, "wpa"),
        Gate(None, "gb1", wp=0.84, names=(None, "MP_WGA")),
        Slot(None, "na"),
        Break(),
        Slot("nd", "nd", at=6.35),
        Gate("na", "nc", names=("MN_D", "MP_D")),
        Slot("VSS", "VDD"),
        Gate("nd", "nb", names=("MN_C", "MP_C")),
        Slot("nc", "nc"),
        Gate("gbb2", "gb2", wn=0.90, wp=0.84, names=("MN_WGC", "MP_WGC"), space=0.07),
        Slot("wnc", "wpc"),
        Gate("dn", "dn", wn=0.90, wp=0.84, names=("MN_WDC", "MP_WDC")),
        Slot("VSS", "VDD"),
        Break(),
        Slot("VSS", "VDD", at=11.7),
        Gate("D", "D", wn=0.74, wp=1.12, names=("MN_DI", "MP_DI")),
        Slot("dn", "dn"),
    ],
    tracks={"na": 0, "nd": 1, "GATE": 1, "D": 1, "gb1": 2, "nc": 2, "gbb2": 2,
            "gbb1": 3, "dn": 3},
    pins={"GATE": (0.6, 1.95), "D": (11.3, 12.5)},
    poly=COLUMNS,
    bridge=BRIDGES,
)


def build():
    return row_cell(NAME, WIDTH, LOWER, UPPER)
