import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from hardcells.views import arcs
from hardcells.views import liberty_reader as liberty
from hardcells.views.liberty_reader import LibertyError

from . import spice
from .conditions import SETTLED, corners
from .liberty_delay import DelayCheckError, slew_share
from .spice import SimulationError

CELL = "hc_latch_dice_1"
CORNER = "ss_1p08V_125C"
NETLIST = Path(f"build/extracted/{CELL}.spice")
LIBERTY = Path(f"lib/hardcells_{CORNER}.lib")
RUNS = Path("build/handcheck/resimulate")

# TABLE POINT
ENABLE, DATA, OUTPUT = "GATE", "D", "Q"
SLEW = 0.0186e-9
LOAD = 0.3e-12
SHARE, FLOOR = 0.05, 2e-12  # of the table's figure, or seconds, whichever is larger

# STIMULUS
# GATE opens from 1 to 2 ns with D low, which stores 0, D rises at 15 ns with GATE low, and GATE
# rises through half the supply at 20 ns. Q has 18 ns after the write to settle into the load,
# more than the 14 ns window that the characteriser gives an edge into 300 fF, and the deck
# checks that it did. The deck uses a 1 ps step and the simulator's default tolerances, not the
# characteriser's settings, so that it is a second simulation.
WRITE = (1e-9, 2e-9)
DATA_AT = 15e-9
EVENT = 20e-9
STOP = 30e-9
SHARP = 50e-12  # 0 to 100 % time of the edges before the event
STEP = 1e-12


class ResimulationError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    cell: str = CELL
    enable: str = ENABLE
    data: str = DATA
    output: str = OUTPUT
    slew: float = SLEW  # seconds, in the library's thresholds
    load: float = LOAD  # farads


# LIBERTY
def table_delay(library, point):
    """cell_rise of the enable's rising_edge arc at the point, in seconds."""
    units = liberty.units(library)
    timing = arcs.arc(library.cell(point.cell), point.output, point.enable, "rising_edge")
    return arcs.at_slew_and_load(timing.first("cell_rise"), point.slew / units.time, point.load / units.capacitance) * units.time


# DECK
def deck(netlist, corner, point, edge):
    order = spice.ports(netlist, point.cell)
    missing = [pin for pin in (point.enable, point.data, point.output, spice.SUPPLY, spice.GROUND) if pin not in order]
    if missing:
        raise ResimulationError(f"{point.cell} in {netlist} has no port {', '.join(missing)}")
    vdd = corner.vdd
    half = vdd / 2
    enable = [(0, 0), (WRITE[0], 0), (WRITE[0] + SHARP, vdd), (WRITE[1], vdd), (WRITE[1] + SHARP, 0),
              (EVENT - edge / 2, 0), (EVENT + edge / 2, vdd)]
    data = [(0, 0), (DATA_AT, 0), (DATA_AT + SHARP, vdd)]
    begin = EVENT - edge / 2
    return "\n".join([
        f"* {point.cell} {point.enable} to {point.output} at {corner.name}",
        *spice.corner_lines(corner),
        f'.include "{Path(netlist).resolve()}"',
        f"vsupply {spice.node(spice.SUPPLY)} 0 {vdd:g}",
        f"vground {spice.node(spice.GROUND)} 0 0",
        f"xdut {' '.join(spice.node(port) for port in order)} {point.cell}",
        f"venable {spice.node(point.enable)} 0 pwl({spice.pwl_text(enable)})",
        f"vdata {spice.node(point.data)} 0 pwl({spice.pwl_text(data)})",
        f"cload {spice.node(point.output)} 0 {point.load:.6e}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {STOP:.6e} 0 {STEP:.3e}",
        f"meas tran before find v({spice.node(point.output)}) at={begin:.6e}",
        f"meas tran after find v({spice.node(point.output)}) at={STOP - 10 * STEP:.6e}",
        f"meas tran delay trig v({spice.node(point.enable)}) val={half:g} td={begin:.6e} rise=1 "
        f"targ v({spice.node(point.output)}) val={half:g} td={begin:.6e} rise=1",
        "echo result before $&before",
        "echo result after $&after",
        "echo result delay $&delay",
        "quit",
        ".endc",
        ".end",
        ""])


def results(text):
    """{before, after, delay} from the echoed lines; each must be there once and be a finite number."""
    found = {}
    for name, value in re.findall(r"(?m)^result (\w+) (.*?)\s*$", text):
        if name in found:
            raise ResimulationError(f"ngspice gave {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ResimulationError(f"ngspice gave {name} as {value!r}") from None
    for name in ("before", "after", "delay"):
        if name not in found or not math.isfinite(found[name]):
            raise ResimulationError(f"ngspice gave no figure for {name}")
    return found


def settled(found, vdd):
    """The output stood at 0 when the event began and reached the supply by the end."""
    if abs(found["before"]) > SETTLED * vdd:
        raise ResimulationError(f"the output stands at {found['before']:.4g} V when the event begins, not settled at 0")
    if abs(found["after"] - vdd) > SETTLED * vdd:
        raise ResimulationError(f"the output ends at {found['after']:.4g} V, not settled at {vdd:g} V")
    if found["delay"] <= 0:
        raise ResimulationError(f"the delay is {found['delay']:.4g} s")
    return found["delay"]


# COMPARISON
def agrees(table, simulated):
    if table <= 0 or simulated <= 0:
        raise ResimulationError(f"delays must be positive: Liberty {table}, simulated {simulated}")
    return abs(table - simulated) <= max(SHARE * table, FLOOR)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{ENABLE} to {OUTPUT} of {CELL} re-simulated at one Liberty table point")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--runs", type=Path, default=RUNS)
    args = parser.parse_args(argv)

    point = Point(cell=args.cell)
    try:
        corner = corners()[args.corner]
        library = liberty.read(args.liberty)
        arcs.check_corner(library, corner.name)
        table = table_delay(library, point)
        edge = point.slew / slew_share(library)
        simulated = settled(results(spice.ngspice(args.runs, deck(args.netlist, corner, point, edge))), corner.vdd)
        verdict = agrees(table, simulated)
    except (ResimulationError, DelayCheckError, SimulationError, LibertyError, KeyError, OSError) as error:
        print(f"re-simulation check: cannot compare: {error}", file=sys.stderr)
        return 1

    print(f"{point.cell} {ENABLE} rising to {OUTPUT} rising at {corner.name}: {args.netlist} against {args.liberty}")
    print(f"{ENABLE} slew {point.slew * 1e12:g} ps ({edge * 1e12:.1f} ps ramp), {point.load * 1e15:g} fF on {OUTPUT}, "
          f"{OUTPUT} settled at 0 before the edge")
    print(f"cell_rise: Liberty {table * 1e12:.1f} ps, re-simulated {simulated * 1e12:.1f} ps, "
          f"re-simulated minus Liberty {(simulated - table) * 1e12:+.1f} ps ({(simulated / table - 1) * 100:+.1f} %), "
          f"limit {max(SHARE * table, FLOOR) * 1e12:.1f} ps: {'PASS' if verdict else 'FAIL'}")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
