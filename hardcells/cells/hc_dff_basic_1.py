"""hc_dff_basic_1: transmission-gate master-slave D flip-flop, the study's reference."""

from hardcells import template as t
from hardcells.rows import Break, Gate, Row, Slot, row_cell

NAME = "hc_dff_basic_1"
CLASS = "CORE"
WIDTH = 13 * t.SITE_WIDTH

# Each row holds the transmission gates of one clock phase, so that its channel carries
# ckb and ckbb on fixed tracks: TG1 and TG4 below (NMOS on ckb), TG2 and TG3 above.
# Both rows run m, TG, inverter, VSS, inverter, TG, s in one shared diffusion, so m and
# s stand at the same x in both and cross the rail as P+ bridges. m starts 0.53 in, where
# a bridge may stand, and both bridges are drawn at the least width to keep their junction
# small. ckb and ckbb cross in poly through the two breaks. The slots after the breaks
# stand where the ckbb contact clears the wide PMOS of S and its track landings in the
# upper row are no notch apart.
CROSSINGS = {"ckb": 3.695, "ckbb": 4.095}
BRIDGES = {"m": (0.53, 0.68), "s": (3.305, 3.455)}

LOWER = Row(
    row=0,
    items=[
        Slot("m", "m", at=0.53),
        Gate("ckb", "ckbb", names=("MN_TG1", "MP_TG1")),
        Slot("dn", "dn"),
        Gate("D", "D", names=("MN_DI", "MP_DI")),
        Slot("VSS", "VDD"),
        Gate("sb", "sb", names=("MN_SF", "MP_SF")),
        Slot("sf", "sf"),
        Gate("ckb", "ckbb", names=("MN_TG4", "MP_TG4")),
        Slot("s", "s"),
        Break(),
        Slot("sb", "sb", at=4.55),
        Gate("s", "s", wn=0.74, wp=1.12, names=("MN_S", "MP_S")),
        Slot("VSS", "VDD"),
        Gate("sb", "sb", wn=0.96, wp=1.24, space=0.01, names=("MN_Q", "MP_Q")),  # Q's diffusion clear of the S contact
        Slot("Q", "Q"),
    ],
    tracks={"ckb": 0, "D": 1, "s": 1, "Q": 1, "sb": 2, "ckbb": 3},
    pins={"D": (1.535, 2.335), "Q": (5.27, 5.98)},
    poly=CROSSINGS,
    bridge=BRIDGES,
)

UPPER = Row(
    row=1,
    items=[
        Slot("m", "m", at=0.53),
        Gate("ckbb", "ckb", names=("MN_TG2", "MP_TG2")),
        Slot("mf", "mf"),
        Gate("mb", "mb", names=("MN_MF", "MP_MF")),
        Slot("VSS", "VDD"),
        Gate("m", "m", wn=0.50, names=("MN_M", "MP_M")),
        Slot("mb", "mb"),
        Gate("ckbb", "ckb", names=("MN_TG3", "MP_TG3")),
        Slot("s", "s"),
        Break(),
        Slot("ckbb", "ckbb", at=4.55),
        Gate("ckb", "ckb", wn=0.74, wp=1.12, names=("MN_CKBB", "MP_CKBB")),
        Slot("VSS", "VDD"),
        Gate("CLK", "CLK", wn=0.74, wp=1.12, names=("MN_CKB", "MP_CKB")),
        Slot("ckb", "ckb"),
    ],
    tracks={"ckbb": 0, "m": 1, "CLK": 1, "ckb": 2, "mb": 3},
    pins={"CLK": (4.415, 5.58)},
    poly=CROSSINGS,
    bridge=BRIDGES,
)


def build():
    return row_cell(NAME, WIDTH, LOWER, UPPER)
