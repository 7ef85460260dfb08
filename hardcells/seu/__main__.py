import argparse
import os
import sys
import time
from pathlib import Path

from hardcells.characterise.conditions import corners
from hardcells.characterise.spice import corner_lines

from . import summary
from .bench import Strikes, run, write
from .session import SimulationError
from .states import KINDS
from .targets import NetlistError, read_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hardcells.seu",
                                     description="Critical charge of every target of a cell by bisection and by linear sweep.")
    parser.add_argument("cell", choices=sorted(KINDS))
    parser.add_argument("--corner", help="a corner of the sign-off configuration, where signoff does not give one")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--to", help="default: $SIGNOFF_DIR, else build/seu/CELL/CORNER")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    # UNDER SIGNOFF OR ALONE
    inside = "SIGNOFF_HEADER" in os.environ
    if inside:
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        header, netlist, folder = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    else:
        known = corners()
        chosen = known[arguments.corner or next(iter(known))]
        corner, vdd = chosen.name, chosen.vdd
        netlist = Path(arguments.netlist or f"build/extracted/{arguments.cell}.spice")
        folder = Path(arguments.to or f"build/seu/{arguments.cell}/{corner}")
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text("\n".join([*corner_lines(chosen), f".param vdd={vdd:g}"]) + "\n")
    netlist, header, folder = netlist.resolve(), header.resolve(), folder.resolve()

    try:
        cell = read_cell(netlist.read_text(), arguments.cell)
        strikes = Strikes(cell, KINDS[arguments.cell], str(header), str(netlist), vdd, corner)
        start = time.monotonic()
        output = run(strikes, folder / "runs", arguments.workers)
        seconds = time.monotonic() - start
        write(output, folder / "strikes.json")
        lines = summary.lines(summary.read(folder / "strikes.json"))
    except (OSError, NetlistError, SimulationError, summary.SummaryError) as problem:
        print(f"seu {arguments.cell} at {corner} stopped: {problem}", file=sys.stderr)
        return 1

    print(f"seu {arguments.cell} at {corner}: {len(output['targets'])} targets in {seconds:.1f} s on {arguments.workers} workers")
    for bench in ("bisection", "sweep"):
        runs = sum(target[bench]["runs"] for target in output["targets"])
        late = sum(target[bench]["slow"] for target in output["targets"])
        simulations = sum(target[bench]["simulations"] for target in output["targets"])
        print(f"seu {arguments.cell} at {corner}, {bench}: {runs} strikes in {simulations} ngspice runs "
              f"({late} strikes read late), {output['seconds'][bench]:.1f} worker-seconds")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
