import argparse
import dataclasses
import os
from pathlib import Path

from hardcells.characterise.conditions import corners
from hardcells.characterise.spice import corner_lines


@dataclasses.dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def parser(prog, description, kinds):
    options = argparse.ArgumentParser(prog=prog, description=description)
    options.add_argument("cell", choices=sorted(kinds))
    options.add_argument("--corner", help="a corner of the sign-off configuration, where signoff does not give one")
    options.add_argument("--netlist", help="default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    options.add_argument("--to", help="default: $SIGNOFF_DIR, else build/seu/CELL/CORNER")
    options.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    return options


def setting(arguments):
    """Corner, supply, header, netlist and run folder from signoff, or from the sign-off configuration when run alone."""
    if "SIGNOFF_HEADER" in os.environ:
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
    return Setting(corner, vdd, header.resolve(), netlist.resolve(), folder.resolve())
