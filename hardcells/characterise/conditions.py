import dataclasses
import tomllib
from pathlib import Path

# THRESHOLDS AND INPUT WAVEFORM
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0
WAVEFORM = "straight rail-to-rail ramp"

# INDEX GRIDS OF THE KIT (s, F)
SLEWS = (0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9)
LOADS = (0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12)
CONSTRAINT_SLEWS = (0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9)

# SEARCHES
QUICK_SLEW = 50e-12  # edges that only lead up to a measurement, and pin capacitance
PUSH_OUT = 0.10  # a constraint holds while clock-to-Q grows by no more than this share
HELD = 0.10  # a latch's hold holds while Q strays from its level by no more than this share of the supply
BISECTION_STEPS = 8
SHARP_BEND = 0.1  # deviation from the chord, over the value plus a quarter of the slew and 2 ps
SETTLED = 0.02  # share of the swing left at the end of a window

# NGSPICE
# Gear with trtol 0.15 kept the light-load slew of hc_dff_basic_1 within 2 % of a run with a
# 1 ps step, where the default trtol of 7 put it 136 % off.
OPTIONS = "method=gear reltol=1e-4 trtol=0.15"
LEAKAGE_GMIN = 1e-15

CONFIG = Path("signoff/hardcells.toml")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(config=CONFIG):
    """The CI corners, as the sign-off configuration names them."""
    found, settings = {}, tomllib.loads(Path(config).read_text())
    entries = list(settings.get("corner", []))
    for included in [settings["include"]] if isinstance(settings.get("include"), str) else settings.get("include", []):
        entries += tomllib.loads(Path(included).read_text()).get("corner", [])
    for entry in entries:
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not found:
        raise ValueError(f"{config} names no [[corner]]")
    return found


def ramp(slew):
    """Duration of a rail-to-rail input edge whose 20-80 % slew is slew."""
    return slew * SLEW_DERATE / (SLEW_UPPER - SLEW_LOWER)
