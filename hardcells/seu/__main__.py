import sys
import time

from . import summary
from .bench import Strikes, run, write
from .session import SimulationError
from .setting import parser, setting
from .states import KINDS
from .targets import NetlistError, read_cell


def main(argv=None):
    arguments = parser("python -m hardcells.seu", "Critical charge of every target of a cell by bisection and by linear sweep.",
                       KINDS).parse_args(argv)
    place = setting(arguments)
    corner, vdd, header, netlist, folder = place.corner, place.vdd, place.header, place.netlist, place.folder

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
