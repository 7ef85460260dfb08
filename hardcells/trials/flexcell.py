"""Trial layouts from c4m-flexcell (generator 1) and PDKMaster primitives (generator 2)."""

import sys
from math import ceil
from pathlib import Path

import klayout.db as db
from c4m.flexcell import factory as flexfactory
from c4m.pdk.ihpsg13g2 import pdkmaster as kit
from c4m.pdk.ihpsg13g2 import stdcell as kitcells
from pdkmaster.design import library
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry

from hardcells import template as t
from hardcells.cells import hc_fill_dh, hc_tap_dh
from hardcells.layout import LAYERS, Cell, frame
from hardcells.primitives import ACTIV, CONT, NMOS, PMOS, POLY, PRIMS, PSD, put


# The factory's rail width only decides where its diffusion starts. 0.44 is our rail taken
# as the factory's, 0.71 puts the gates in our bands (NMOS from 0.48, PMOS up to 3.30),
# and 0.48 is the widest at which dff_x1 still builds.
KIT_RAIL = 0.44
BAND_RAIL = 0.71
DFF_RAIL = 0.48


# GENERATOR 1

_factories = {}


def factory(rail):
    if rail not in _factories:
        canvas = flexfactory.StdCellCanvas(
            tech=kit.tech, nmos=kitcells._nmos, nmos_min_w=0.78, pmos=kitcells._pmos, pmos_min_w=0.78,
            cell_height=t.ROW_HEIGHT, cell_horplacement_grid=t.SITE_WIDTH,
            m1_vssrail_width=rail, m1_vddrail_width=rail, well_edge_height=t.NWELL_BOTTOM,
        )
        lib = library.RoutingGaugeLibrary(name=f"trial{int(rail * 100)}", tech=kit.tech,
                                          routinggauge=canvas.routinggauge)
        _factories[rail] = flexfactory.StdCellFactory(
            lib=lib, cktfab=kit.cktfab, layoutfab=kit.layoutfab, canvas=canvas)
    return _factories[rail]


def _width_only(self, *, width=None, min_width=None):
    """set_width without the factory's rails, taps, well and implant bands."""
    if width is None:
        width = ceil((min_width - 0.001) / t.SITE_WIDTH) * t.SITE_WIDTH
    self._width = round(width, 3)
    self.layouter.layout.boundary = geometry.Rect(left=0.0, bottom=0.0, right=self._width, top=t.ROW_HEIGHT)
    return self._width


def without_frame(cell_class):
    return type(f"Bare{cell_class.__name__}", (cell_class,), {"set_width": _width_only})


def factory_cell(rail, kind, own_frame):
    cell_factory = factory(rail)
    classes = {"inv": (flexfactory._Inv, {"drive": 1}),
               "dff": (flexfactory._DFF, {"drive": 1}),
               "fill": (flexfactory._Fill, {"width": 1}),
               "tie": (flexfactory._Tie, {"width": 2, "max_diff": True})}
    cell_class, arguments = classes[kind]
    if own_frame:
        cell_class = without_frame(cell_class)
    return cell_factory.getcreate_cell(name=f"{kind}_{int(own_frame)}", cell_class=cell_class, **arguments)


def flexcell(name, rail, kind, own_frame):
    """The factory's row and its mirror on our double-height frame."""
    source = factory_cell(rail, kind, own_frame)
    exported = export2db(source.layout, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers,
                         cell_name="source", add_pin_label=True)
    top = exported.cell("source")
    cell = Cell(name, source.width)
    mirror = db.ICplxTrans(1, 0, True, 0, round(t.HEIGHT * 1000))

    # signal labels
    texts = (shape.text for shape in top.shapes(exported.layer(8, 25)).each())
    labels = [text for text in texts if text.string not in ("vdd", "vss")]
    marks = db.Region([db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1) for text in labels])
    for text in labels:
        cell.label("Metal1.text", text.string.upper(), text.x / 1000, text.y / 1000)

    # both rows
    for key, gds in LAYERS.items():
        if key.endswith(".text") or key == "prBoundary":
            continue
        region = db.Region(top.shapes(exported.layer(*gds)))
        shapes = cell.cell.shapes(cell.index[key])
        if key.endswith(".pin"):
            shapes.insert(region.interacting(marks))
            continue
        shapes.insert(region)
        shapes.insert(region.transformed(mirror))

    if own_frame:
        # supply straps to our rails
        metal1 = PRIMS["Metal1"].mask
        for net, rail_y in ((source.vss, 0.0), (source.vdd, t.ROW_HEIGHT)):
            for shape in source.layout.filter_polygons(net=net, mask=metal1):
                bounds = shape.shape.bounds
                y0, y1 = sorted((rail_y, bounds.bottom if rail_y == 0.0 else bounds.top))
                if y1 > y0:
                    cell.box("Metal1", bounds.left, y0, bounds.right, y1)
                    cell.box("Metal1", bounds.left, t.mirror(y0), bounds.right, t.mirror(y1))

        # The factory leaves N+ diffusion in the well without implant; our pSD band
        # would turn it into P+, so the band is opened over it.
        activ = db.Region(top.shapes(exported.layer(*LAYERS["Activ"])))
        psd = db.Region(top.shapes(exported.layer(*LAYERS["pSD"])))
        for polygon in activ.not_interacting(psd).each():
            box = polygon.bbox()
            if box.bottom >= round(t.NWELL_BOTTOM * 1000):
                x0, x1 = box.left / 1000 - t.PSD_D1, box.right / 1000 + t.PSD_D1
                cell.cut("pSD", x0, t.PSD_BOTTOM, x1, t.ROW_HEIGHT)
                cell.cut("pSD", x0, t.mirror(t.ROW_HEIGHT), x1, t.mirror(t.PSD_BOTTOM))

    frame(cell)
    cell.circuit = source.circuit
    return cell


# GENERATOR 2

def box(cell, layer, x0, y0, x1, y1, row=0):
    if row == 0:
        cell.box(layer, x0, y0, x1, y1)
    else:
        cell.box(layer, x0, t.mirror(y0), x1, t.mirror(y1))


def renamed(cell, name):
    cell.name = name
    cell.cell.name = name
    return cell


# The library's tap and fill are built by this generator, so the trials take them as they are.
def primitive_fill():
    return renamed(hc_fill_dh.build(), "pdkmaster_hc_fill_dh")


def primitive_tap():
    return renamed(hc_tap_dh.build(), "pdkmaster_hc_tap_dh")


# DFF DEVICES, lower row (the upper row is mirrored)
NMOS_WIDTH, PMOS_WIDTH = 0.64, 0.96
NMOS_Y, PMOS_Y, PAD_Y = 0.92, 2.68, 1.75
SD_OFFSET = 0.255
STUB = 0.29

# Columns of each row: an inverter shares one gate; a transmission gate has its PMOS
# one site to the right so both gate pads fit between the bands.
DFF_COLUMNS = (
    (("inverter", 0.51), ("inverter", 1.53), ("inverter", 2.55), ("transmission", 3.57),
     ("inverter", 5.07), ("inverter", 6.09), ("transmission", 7.11)),
    (("transmission", 0.51), ("inverter", 2.01), ("inverter", 3.03), ("transmission", 4.05),
     ("inverter", 5.55)),
)


def primitive_dff():
    """The 24 transistors with contacts, gate pads and supply straps; no signal wiring."""
    cell = Cell("pdkmaster_hc_dff_basic_1", 18 * t.SITE_WIDTH)
    frame(cell)
    primitive = kit.layoutfab.layout_primitive
    nmos = primitive(prim=NMOS, l=0.13, w=NMOS_WIDTH, sd_width=0.34)
    pmos = primitive(prim=PMOS, l=0.13, w=PMOS_WIDTH, sd_width=0.34)
    n_contact = primitive(prim=CONT, bottom=ACTIV)
    p_contact = primitive(prim=CONT, bottom=ACTIV, bottom_implant=PSD)
    pad = primitive(prim=CONT, bottom=POLY)
    gate_top = NMOS_Y + NMOS_WIDTH / 2 + 0.18
    gate_bottom = PMOS_Y - PMOS_WIDTH / 2 - 0.18

    for row, columns in enumerate(DFF_COLUMNS):
        for kind, x in columns:
            pmos_x = x if kind == "inverter" else round(x + t.SITE_WIDTH, 3)

            # devices and their contacts
            put(cell, nmos, x, NMOS_Y, row)
            put(cell, pmos, pmos_x, PMOS_Y, row)
            for offset in (-SD_OFFSET, SD_OFFSET):
                n_x, p_x = x + offset, pmos_x + offset
                put(cell, n_contact, n_x, NMOS_Y, row)
                put(cell, p_contact, p_x, PMOS_Y, row)
                box(cell, "Metal1", n_x - 0.08, NMOS_Y - STUB, n_x + 0.08, NMOS_Y + STUB, row)
                box(cell, "Metal1", p_x - 0.08, PMOS_Y - STUB, p_x + 0.08, PMOS_Y + STUB, row)

            # gate pads
            if kind == "inverter":
                gates = ((x, gate_top, gate_bottom),)
            else:
                gates = ((x, gate_top, PAD_Y), (pmos_x, PAD_Y, gate_bottom))
            for gate_x, y0, y1 in gates:
                put(cell, pad, gate_x, PAD_Y, row)
                box(cell, "GatPoly", gate_x - 0.065, y0, gate_x + 0.065, y1, row)
                box(cell, "Metal1", gate_x - 0.08, PAD_Y - STUB, gate_x + 0.08, PAD_Y + STUB, row)

            # inverter sources to the rails
            if kind == "inverter":
                box(cell, "Metal1", x - SD_OFFSET - 0.08, 0, x - SD_OFFSET + 0.08, NMOS_Y, row)
                box(cell, "Metal1", x - SD_OFFSET - 0.08, PMOS_Y, x - SD_OFFSET + 0.08, t.ROW_HEIGHT, row)
    return cell


# ATTEMPTS

ATTEMPTS = [
    # factory rails and ties kept
    ("flexcell_kit_inv_x1", lambda name: flexcell(name, KIT_RAIL, "inv", False)),
    ("flexcell_kit_hc_fill_dh", lambda name: flexcell(name, KIT_RAIL, "fill", False)),
    ("flexcell_kit_hc_tap_dh", lambda name: flexcell(name, KIT_RAIL, "tie", False)),
    ("flexcell_kit_hc_dff_basic_1", lambda name: flexcell(name, KIT_RAIL, "dff", False)),

    # our rails and ties only
    ("flexcell_inv_x1", lambda name: flexcell(name, BAND_RAIL, "inv", True)),
    ("flexcell_hc_fill_dh", lambda name: flexcell(name, BAND_RAIL, "fill", True)),
    ("flexcell_hc_tap_dh", lambda name: flexcell(name, BAND_RAIL, "tie", True)),
    ("flexcell_hc_dff_basic_1", lambda name: flexcell(name, BAND_RAIL, "dff", True)),
    ("flexcell_rail48_hc_dff_basic_1", lambda name: flexcell(name, DFF_RAIL, "dff", True)),

    # PDKMaster devices and contacts
    ("pdkmaster_hc_fill_dh", lambda name: primitive_fill()),
    ("pdkmaster_hc_tap_dh", lambda name: primitive_tap()),
    ("pdkmaster_hc_dff_basic_1", lambda name: primitive_dff()),
]


def main(argv):
    if len(argv) != 1:
        print(__doc__, "\nusage: python -m hardcells.trials.flexcell OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for name, build in ATTEMPTS:
        try:
            cell = build(name)
            path = out / f"{name}.gds"
            cell.write(path)
            print(f"{name}: {path} ({cell.width} um wide)")
        except Exception as error:
            print(f"{name}: {type(error).__name__}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
