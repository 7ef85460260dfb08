import argparse
import os
import re
import sys
import time
from pathlib import Path

from . import liberty
from .conditions import corners
from hardcells.build import CELLS

from . import celement, flipflop, latch
from .measure import Bench, MeasureError
from .spice import SimulationError

SHAPES = {"hc_dff_basic_1": flipflop.FlipFlop("CLK", "D", "Q"), "hc_celem_1": celement.CElement(("A", "B"), "Y")}
# Every latch of the plan is transparent while GATE is high, with the ports of the kit's sg13g2_dlhq_1.
LATCH = latch.Latch("GATE", "D", "Q")
WRITERS = {flipflop.FlipFlop: (flipflop.characterise, liberty.flipflop_cell), celement.CElement: (celement.characterise, liberty.celement_cell),
           latch.Latch: (latch.characterise, liberty.latch_cell)}
PHYSICAL = {"hc_tap_dh": False, "hc_fill_dh": True}  # filler or not


def shape_of(cell):
    if cell in SHAPES:
        return SHAPES[cell]
    if cell.startswith("hc_latch_"):
        return LATCH
    raise SystemExit(f"no characterisation is known for {cell}")


def area(lef):
    match = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text())
    if not match:
        raise ValueError(f"{lef} gives no SIZE")
    return float(match[1]) * float(match[2])


def arguments():
    parser = argparse.ArgumentParser(prog="python -m hardcells.characterise")
    parser.add_argument("corner")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--runs", type=Path, default=Path("build/characterise"))
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--area", type=float, help="area in um2 of every cell, in place of its LEF, for a netlist with no layout")
    parser.add_argument("cells", nargs="*", default=CELLS)
    return parser


def main(argv):
    parser = arguments()
    options = parser.parse_args(argv)

    corner = corners()[options.corner]
    name = f"hardcells_{corner.name}"
    start, runs, groups = time.monotonic(), 0, []
    for cell in options.cells:
        size = options.area if options.area is not None else area(options.lef / f"{cell}.lef")
        if cell in PHYSICAL:
            groups.append(liberty.physical_cell(cell, size, PHYSICAL[cell]))
            continue
        shape = shape_of(cell)
        characterise, write = WRITERS[type(shape)]
        bench = Bench(cell, options.netlists / f"{cell}.spice", corner, options.runs / corner.name / cell, options.workers, shape)
        try:
            figures, count, _ = characterise(bench)
        except (MeasureError, SimulationError) as error:
            raise SystemExit(f"{cell} at {corner.name}: {error}") from None
        runs += count
        groups.append(write(cell, size, shape, figures))
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / f"{name}.lib").write_text(liberty.library(name, corner, groups, command(options, parser, corner)))
    print(f"characterise {corner.name}: {runs} runs in {time.monotonic() - start:.1f} s on {options.workers} workers, "
          f"wrote {options.out / (name + '.lib')}")
    return 0


def command(options, parser, corner):
    """The command as far as it bears on the figures; workers and folders do not."""
    named = [f"--{key} {getattr(options, key)}" for key in ("netlists", "lef") if getattr(options, key) != parser.get_default(key)]
    if options.area is not None:
        named.append(f"--area {options.area:g}")
    return " ".join(["python -m hardcells.characterise", corner.name, *named, *(options.cells if options.cells != CELLS else [])])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
