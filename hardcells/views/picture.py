import argparse
import os
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CONFIG = Path("signoff/hardcells.toml")
OUTPUT = Path("build/doc")
SIZE = (800, 1000)  # pixels, the same for every cell
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class PictureError(Exception):
    pass


def library_cells(config):
    config = Path(config)
    if not config.is_file():
        raise PictureError(f"{config} does not exist")
    try:
        library = tomllib.loads(config.read_text())["library"]
        cells, layout = library["cells"], library["layout"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PictureError(f"{config} has no [library] cells and layout: {error!r}") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells) \
            or not isinstance(layout, str) or "{cell}" not in layout:
        raise PictureError(f"{config}: [library] cells must be names and layout a pattern with {{cell}}")
    return [(cell, Path(layout.format(cell=cell))) for cell in cells]


def render(gds, png, properties=PROPERTIES, size=SIZE):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells, not one")
    tops[0].flatten(-1, True)
    if tops[0].bbox().empty():
        raise PictureError(f"{gds} holds no shapes")

    view = lay.LayoutView()
    view.show_layout(layout, True)
    if Path(properties).is_file():
        view.load_layer_props(str(properties))
    else:
        # Without the kit's colours every layer still shows, in klayout's defaults.
        print(f"picture: no {properties}, default layer colours", file=sys.stderr)
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *size)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw each library cell's layout to a PNG")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--to", type=Path, default=OUTPUT)
    parser.add_argument("cells", nargs="*", help="default: every cell of [library] cells")
    args = parser.parse_args(argv)

    try:
        cells = library_cells(args.config)
        if unknown := set(args.cells) - {cell for cell, _ in cells}:
            raise PictureError(f"not in [library] cells: {', '.join(sorted(unknown))}")
        for cell, gds in cells:
            if args.cells and cell not in args.cells:
                continue
            print(f"picture {render(gds, args.to / f'{cell}.png')}")
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
