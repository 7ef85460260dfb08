"""Write views: python -m hardcells.build gds|lef OUTDIR [CELL ...], or site OUTDIR."""

import importlib
import sys
from pathlib import Path

CELLS = ["hc_tap_dh", "hc_fill_dh", "hc_dff_basic_1", "hc_celem_1", "hc_latch_dice_1"]


def generator(name):
    return importlib.import_module(f"hardcells.cells.{name}")


def main(argv):
    if len(argv) < 2 or argv[0] not in ("gds", "lef", "site"):
        print(__doc__, file=sys.stderr)
        return 2
    what, out = argv[0], Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    if what == "site":
        from hardcells.views import lef
        (out / "hc_site.lef").write_text(lef.site())
        print("lef hc_site")
        return 0
    names = argv[2:] or CELLS
    for name in names:
        if what == "gds":
            generator(name).build().write(out / f"{name}.gds")
        else:
            from hardcells.views import lef
            gds = Path("build/gds") / f"{name}.gds"
            cdl = Path("cells") / name / f"{name}.cdl"
            (out / f"{name}.lef").write_text(lef.write_macro(gds, cdl, generator(name).CLASS))
        print(f"{what} {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
