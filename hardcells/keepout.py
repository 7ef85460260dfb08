"""The rail keep-out of hardcells/template.py, held against a cell's GDS and LEF, and the
power-grid via stacks of a routed DEF that it is taken from."""

import re
from pathlib import Path

import klayout.db as db

from hardcells import template as t
from hardcells.views.lef import LefError, macro

# SG13G2 GDS layer numbers from Metal2 up, every datatype
UPPER_LAYERS = {10: "Metal2", 29: "Via2", 30: "Metal3", 49: "Via3", 50: "Metal4", 66: "Via4",
                67: "Metal5", 125: "TopVia1", 126: "TopMetal1", 133: "TopVia2", 134: "TopMetal2"}
BOUNDARY = (189, 4)


class KeepoutError(Exception):
    pass


def _bands_hit(y0, y1):
    return [band for band in t.keepout_bands() if y1 > band[0] + 1e-9 and y0 < band[1] - 1e-9]


def _describe(layer, x0, y0, x1, y1, band):
    return f"{layer} x {x0:.3f}..{x1:.3f} y {y0:.3f}..{y1:.3f} reaches into the band {band[0]}..{band[1]}"


# GDS
def gds_violations(path):
    """Every shape on Metal2 or above that reaches into a rail's band."""
    path = Path(path)
    if not path.is_file():
        raise KeepoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KeepoutError(f"{path} cannot be read as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise KeepoutError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    boundary = layout.find_layer(*BOUNDARY)
    box = None if boundary is None else top.bbox_per_layer(boundary)
    if box is None or box.empty():
        raise KeepoutError(f"{path}: no prBoundary, so the rails cannot be placed")
    if box.bottom != 0 or abs(box.top * layout.dbu - t.HEIGHT) > 1e-6:
        raise KeepoutError(f"{path}: prBoundary y {box.bottom * layout.dbu}..{box.top * layout.dbu} "
                           f"is not the template's 0..{t.HEIGHT}")

    found = []
    unit = layout.dbu
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = UPPER_LAYERS.get(info.layer)
        if name is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for y0, y1 in t.keepout_bands():
            band = db.Region(db.Box(box.left - 1, round(y0 / unit), box.right + 1, round(y1 / unit)))
            for piece in (region & band).each():
                b = piece.bbox()
                found.append(_describe(f"{name} ({info.layer}/{info.datatype})", b.left * unit, b.bottom * unit,
                                       b.right * unit, b.top * unit, (y0, y1)))
    return found


# LEF
def lef_violations(path, cell):
    """Every pin or obstruction rectangle on Metal2 or above that reaches into a rail's band."""
    try:
        body = macro(path, cell)
    except LefError as error:
        raise KeepoutError(str(error)) from None
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise KeepoutError(f"{path}: MACRO {cell} has no SIZE")
    if _number(size[2], path) != t.HEIGHT:
        raise KeepoutError(f"{path}: MACRO {cell} is {size[2]} high, not the template's {t.HEIGHT}")

    upper = set(UPPER_LAYERS.values())
    layer = None
    found = []
    for line in body.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "LAYER":
            layer = words[1] if len(words) > 1 else None
            if layer is None:
                raise KeepoutError(f"{path}: LAYER without a name in {cell}")
        elif words[0] in ("END", "PORT", "OBS"):
            layer = None
        elif words[0] == "RECT":
            if layer is None:
                raise KeepoutError(f"{path}: RECT outside a LAYER in {cell}: {line.strip()}")
            if len(words) != 6 or words[5] != ";":
                raise KeepoutError(f"{path}: a RECT that cannot be read in {cell}: {line.strip()}")
            x0, y0, x1, y1 = (_number(word, path) for word in words[1:5])
            if layer in upper:
                found += [_describe(layer, x0, min(y0, y1), x1, max(y0, y1), band)
                          for band in _bands_hit(min(y0, y1), max(y0, y1))]
        elif words[0] in ("POLYGON", "PATH", "VIA") and layer in upper:
            raise KeepoutError(f"{path}: {words[0]} on {layer} in {cell}, which this check does not read")
    return found


def _number(word, path):
    try:
        return float(word)
    except ValueError:
        raise KeepoutError(f"{path}: {word!r} is not a number") from None


# VIA STACKS OF A ROUTED BLOCK
def rail_vias(path):
    """The Via1 arrays that the special nets of a DEF place on Metal1, as (via, x, y, half
    width, half height of its Metal2) in um, and the centre lines of the Metal1 followpins."""
    path = Path(path)
    if not path.is_file():
        raise KeepoutError(f"{path} does not exist")
    text = path.read_text()
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    vias = re.search(r"^VIAS \d+ ;\n(.*?)^END VIAS", text, re.M | re.S)
    nets = re.search(r"^SPECIALNETS \d+ ;\n(.*?)^END SPECIALNETS", text, re.M | re.S)
    if not units or not vias or not nets:
        raise KeepoutError(f"{path}: no UNITS, VIAS or SPECIALNETS section")
    scale = int(units[1])

    metal2 = {}
    for item in re.split(r"^\s*-\s+", vias[1], flags=re.M)[1:]:
        words = item.replace(";", " ").split()
        name = words[0]
        if "LAYERS" not in words:
            continue
        at = words.index("LAYERS")
        if words[at + 1:at + 4] != ["Metal1", "Via1", "Metal2"]:
            continue
        if {"ORIGIN", "OFFSET", "PATTERN"} & set(words):
            raise KeepoutError(f"{path}: via {name} has an origin, offset or pattern, which this check does not read")
        try:
            cut = [int(v) for v in _after(words, "CUTSIZE", 2)]
            spacing = [int(v) for v in _after(words, "CUTSPACING", 2)]
            enclosure = [int(v) for v in _after(words, "ENCLOSURE", 4)]
            rows, columns = (int(v) for v in _after(words, "ROWCOL", 2))
        except (ValueError, KeyError) as error:
            raise KeepoutError(f"{path}: via {name} cannot be read: {error}") from None
        # ENCLOSURE gives x and y below, then x and y above (Metal2)
        width = columns * cut[0] + (columns - 1) * spacing[0] + 2 * enclosure[2]
        height = rows * cut[1] + (rows - 1) * spacing[1] + 2 * enclosure[3]
        metal2[name] = (width / 2 / scale, height / 2 / scale)

    placed = []
    for x, y, name in re.findall(r"(?:NEW|ROUTED) Metal1 \d+ \+ SHAPE \w+ \( (-?\d+) (-?\d+) \) ([A-Za-z_]\S*)", nets[1]):
        if name not in metal2:
            raise KeepoutError(f"{path}: via {name} on Metal1 is no generated Via1 array of the VIAS section")
        placed.append((name, int(x) / scale, int(y) / scale, *metal2[name]))
    if not placed:
        raise KeepoutError(f"{path}: no via on a Metal1 wire of the special nets")
    rails = {int(y) / scale for y in re.findall(r"Metal1 \d+ \+ SHAPE FOLLOWPIN \( -?\d+ (-?\d+) \)", nets[1])}
    return placed, rails


def _after(words, key, count):
    if key not in words:
        raise KeyError(f"no {key}")
    at = words.index(key)
    values = words[at + 1:at + 1 + count]
    if len(values) != count:
        raise KeyError(f"{key} has fewer than {count} values")
    return values
