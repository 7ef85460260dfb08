"""Drawing on the kit's GDS layers with klayout.db, in um."""

import klayout.db as db

from hardcells import template as t
from hardcells.primitives import tie as pdkmaster_tie

# GDS LAYERS (layer, datatype) of SG13G2
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

DBU = 0.001


def snap(value):
    return round(round(value / t.GRID) * t.GRID, 3)


class Cell:
    """One cell in its own layout, drawn in um."""

    def __init__(self, name, width):
        self.name = name
        self.width = snap(width)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*gds) for key, gds in LAYERS.items()}
        self.cuts = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def cut(self, layer, x0, y0, x1, y1):
        """Clear a box of one layer when the cell is merged."""
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cuts.setdefault(layer, db.Region()).insert(db.DBox(x0, y0, x1, y1).to_itype(DBU))

    def insert(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def rect(self, layer, rect):
        """A box given as (x0, x1, y0, y1, ...)."""
        self.box(layer, rect[0], rect[2], rect[1], rect[3])

    def probe(self, rect, grow):
        """A Region of (x0, x1, y0, y1) grown by grow um on every side."""
        box = db.DBox(rect[0] - grow, rect[2] - grow, rect[1] + grow, rect[3] + grow)
        return db.Region(box.to_itype(DBU))

    def label(self, layer, text, x, y):
        trans = db.DTrans(db.DVector(snap(x), snap(y)))
        self.cell.shapes(self.index[layer]).insert(db.DText(text, trans))

    def pin(self, net, x0, y0, x1, y1, metal="Metal1"):
        """A pin shape over drawn metal, with its label at the centre."""
        self.box(metal + ".pin", x0, y0, x1, y1)
        self.label(metal + ".text", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def merge(self):
        """Merge each drawing layer into plain polygons; pins and labels stay as drawn."""
        for key, index in self.index.items():
            if key.endswith(".text") or key.endswith(".pin") or key == "prBoundary":
                continue
            merged = self.region(key).merged()
            if key in self.cuts:
                merged -= self.cuts[key]
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(merged)

    def write(self, path):
        self.merge()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


# TEMPLATE PIECES

def frame(cell, vss_labels=("VSS",), skip_well_tie=(), tie=pdkmaster_tie):
    """Boundary, rails with their pins, wells, implants and the ties under the rails.

    skip_well_tie lists (x0, x1) spans where the well tie Activ is left open, so that
    GatPoly can pass under the VDD rail; a span near a side leaves the tie open out to it.
    tie draws one contact, as primitives.tie does.
    """
    w = cell.width
    cell.box("prBoundary", 0, 0, w, t.HEIGHT)
    cell.box("NWell", *t.nwell(w))
    for box in t.psd_boxes(w):
        cell.box("pSD", *box)

    for y0, y1 in t.VSS_RAILS:
        cell.box("Metal1", 0, y0, w, y1)
        cell.pin("VSS", 0, y0, w, y1)
    cell.box("Metal1", 0, t.VDD_RAIL[0], w, t.VDD_RAIL[1])
    cell.pin("VDD", 0, t.VDD_RAIL[0], w, t.VDD_RAIL[1])

    for y0, y1 in (t.SUB_TIE_ACT, (t.mirror(t.SUB_TIE_ACT[1]), t.mirror(t.SUB_TIE_ACT[0]))):
        cell.box("Activ", 0, y0, w, y1)
        tie_contacts(cell, (y0 + y1) / 2, True, [], tie)
    _well_tie(cell, skip_well_tie, tie)


def _well_tie(cell, skip, tie):
    y0, y1 = t.WELL_TIE_ACT
    spans = [(0.0, cell.width)]
    for a, b in sorted(skip):
        kept = []
        for s0, s1 in spans:
            if b <= s0 or a >= s1:
                kept.append((s0, s1))
                continue
            if a > s0:
                kept.append((s0, a))
            if b < s1:
                kept.append((b, s1))
        spans = kept
    opened = list(skip)
    for s0, s1 in spans:
        if s1 - s0 < t.TIE_PIECE - 1e-9 and (s0 <= 0.0 or s1 >= cell.width):
            opened.append((s0, s1))     # an opening near the side runs out to it rather than leave a stub
            continue
        if s1 - s0 < t.TIE_PIECE - 1e-9:
            raise ValueError(f"{cell.name}: well tie piece {s0}..{s1} under the {t.TIE_PIECE} that Act.d needs")
        cell.box("Activ", s0, y0, s1, y1)
    tie_contacts(cell, (y0 + y1) / 2, False, opened, tie)


def tie_contacts(cell, y, p_type, skip, tie):
    """Contacts on the tie pitch, where each sits 0.07 inside Activ (Cnt.c)."""
    half = 0.08
    x = t.TIE_CONT_OFFSET
    while x + half <= cell.width:
        clear = all(x + half + 0.07 <= a or x - half - 0.07 >= b for a, b in skip)
        if clear:
            tie(cell, x, y, p_type)
        x = round(x + t.TIE_CONT_PITCH, 3)


def drawn_tie(cell, x, y, p_type, row=0):
    """A bare Cont square drawn by klayout.db; Activ, pSD and Metal1 come from the boxes around it."""
    half = 0.08
    if row == 1:
        y = t.mirror(y)
    cell.box("Cont", x - half, y - half, x + half, y + half)
