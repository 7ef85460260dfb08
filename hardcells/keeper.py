"""Keeper margin of hc_celem_1: the schematic against its weak keeper at each corner."""

import argparse
import concurrent.futures
import dataclasses
import math
import re
import shutil
import sys
from pathlib import Path

from hardcells.characterise.conditions import Corner
from hardcells.characterise import spice
from hardcells.characterise.spice import SimulationError, ngspice

CELL = "hc_celem_1"
FOLDER = Path("cells") / CELL
DECK = FOLDER / "keeper.sp"
SCHEMATIC = FOLDER / f"{CELL}.cdl"

# sf and fs are run cold as well, because the PMOS stack against the NMOS keeper is at
# its weakest at fs and -40 C.
CORNERS = (
    Corner("tt_1p20V_27C", "tt", 1.20, 27),
    Corner("ss_1p08V_125C", "ss", 1.08, 125),
    Corner("ff_1p32V_m40C", "ff", 1.32, -40),
    Corner("sf_1p08V_125C", "sf", 1.08, 125),
    Corner("sf_1p08V_m40C", "sf", 1.08, -40),
    Corner("fs_1p08V_125C", "fs", 1.08, 125),
    Corner("fs_1p08V_m40C", "fs", 1.08, -40),
)

MARGIN = 1.5     # stack current over keeper current at the threshold, least
LEVEL = 0.1      # share of the supply that Y may stand off its rail
WORKERS = 2

RESULTS = ("supply", "threshold", "fall", "fall_keeper", "rise", "rise_keeper",
           "held_low", "rise_delay", "high", "held_high", "fall_delay", "low")


class KeeperError(Exception):
    pass


@dataclasses.dataclass
class Judgement:
    corner: str
    threshold: float
    fall_margin: float      # NMOS stack over the PMOS keeper
    rise_margin: float      # PMOS stack over the NMOS keeper
    rise_delay: float
    fall_delay: float
    problems: list


# NETLIST

def spice_netlist(cdl, cell=CELL):
    """The cell's CDL as an ngspice subcircuit: the kit's MOS models are subcircuits."""
    lines, inside, found = [], False, False
    for line in cdl.splitlines():
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            if inside and len(words) < 3:
                raise KeeperError(f"{cell} has no ports")
        elif inside and words[:1] and words[0].upper() == ".ENDS":
            lines.append(line)
            return "\n".join(lines) + "\n"
        elif inside and words[:1] and words[0][0].upper() == "M":
            if len(words) < 6 or not words[5].startswith("sg13_"):
                raise KeeperError(f"device line not understood: {line}")
            line = "X" + line[1:]
        if inside:
            lines.append(line)
    raise KeeperError(f"no complete .SUBCKT {cell} in the schematic" if found else f"no .SUBCKT {cell} in the schematic")


def corner_lines(corner):
    return "".join(line + "\n" for line in [*spice.corner_lines(corner), f".param vdd={corner.vdd:g}"])


# RESULTS

def read_results(log):
    """The 'result NAME = VALUE' lines of one run, every name present and finite."""
    values = {}
    for name, text in re.findall(r"(?m)^result (\w+) =[ \t]*(\S*)[ \t]*$", log):
        try:
            value = float(text)
        except ValueError:
            raise KeeperError(f"result {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise KeeperError(f"result {name} is {text}")
        values[name] = value
    missing = [name for name in RESULTS if name not in values]
    if missing:
        raise KeeperError(f"no result for {', '.join(missing)}")
    return values


def judge(corner, values):
    """Margins at the threshold and the levels that Y held. Each current is the one that a yb
    source takes from the node."""
    supply = values["supply"]
    if abs(supply - corner.vdd) > 1e-6:
        raise KeeperError(f"{corner.name}: the run was at {supply} V, not {corner.vdd} V")
    if not 0 < values["threshold"] < supply:
        raise KeeperError(f"{corner.name}: threshold {values['threshold']} V lies outside the supply")
    pull_up = values["fall_keeper"]      # PMOS keeper alone, into yb
    pull_down = -values["rise_keeper"]   # NMOS keeper alone, out of yb
    if pull_up <= 0 or pull_down <= 0:
        raise KeeperError(f"{corner.name}: a keeper current has the wrong sign "
                          f"({values['fall_keeper']}, {values['rise_keeper']})")
    judgement = Judgement(
        corner=corner.name,
        threshold=values["threshold"],
        fall_margin=(pull_up - values["fall"]) / pull_up,
        rise_margin=(values["rise"] + pull_down) / pull_down,
        rise_delay=values["rise_delay"],
        fall_delay=values["fall_delay"],
        problems=[],
    )
    for name, margin in (("fall", judgement.fall_margin), ("rise", judgement.rise_margin)):
        if margin < MARGIN:
            judgement.problems.append(f"{name} margin {margin:.2f} under {MARGIN}")
    for name in ("held_low", "low"):
        if values[name] > LEVEL * supply:
            judgement.problems.append(f"Y {name.replace('_', ' ')} at {values[name]:.3f} V")
    for name in ("high", "held_high"):
        if values[name] < (1 - LEVEL) * supply:
            judgement.problems.append(f"Y {name.replace('_', ' ')} at {values[name]:.3f} V")
    for name in ("rise_delay", "fall_delay"):
        if values[name] <= 0:
            judgement.problems.append(f"{name.replace('_', ' ')} {values[name]:.3g} s")
    return judgement


def least(judgements):
    """(margin, corner, direction) of the smallest margin."""
    found = None
    for judgement in judgements:
        for direction in ("fall", "rise"):
            margin = getattr(judgement, f"{direction}_margin")
            if found is None or margin < found[0]:
                found = (margin, judgement.corner, direction)
    if found is None:
        raise KeeperError("no corner was judged")
    return found


# RUNS

def run(corner, folder, deck, schematic):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.spice").write_text(spice_netlist(Path(schematic).read_text()))
    (folder / "corner.inc").write_text(corner_lines(corner))
    try:
        log = ngspice(folder, Path(deck).read_text())
    except SimulationError as error:
        raise KeeperError(f"{corner.name}: {error}") from None
    return judge(corner, read_results(log))


def table(judgements):
    lines = ["| corner | threshold (V) | fall margin | rise margin | B to Y rise (ps) | B to Y fall (ps) |",
             "|---|---|---|---|---|---|"]
    for j in judgements:
        lines.append(f"| {j.corner} | {j.threshold:.3f} | {j.fall_margin:.2f} | {j.rise_margin:.2f} "
                     f"| {j.rise_delay * 1e12:.1f} | {j.fall_delay * 1e12:.1f} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m hardcells.keeper")
    parser.add_argument("--to", type=Path, default=Path("build/keeper"))
    options = parser.parse_args(argv)
    if options.to.exists():
        shutil.rmtree(options.to)

    def one(corner):
        return run(corner, options.to / corner.name, DECK, SCHEMATIC)

    try:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            judgements = list(pool.map(one, CORNERS))
        margin, corner, direction = least(judgements)
    except (KeeperError, OSError) as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1
    print(table(judgements))
    print(f"least margin {margin:.2f} ({direction}, {corner}), bound {MARGIN}")
    problems = [f"{j.corner}: {problem}" for j in judgements for problem in j.problems]
    for problem in problems:
        print(f"keeper: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
