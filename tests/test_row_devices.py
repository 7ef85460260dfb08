from pathlib import Path

import klayout.db as db
import pytest

from hardcells import primitives as pdk
from hardcells import rows
from hardcells import template as t
from hardcells.cells import hc_celem_1, hc_dff_basic_1
from hardcells.layout import LAYERS, Cell, frame
from hardcells.rows import Gate, Row, RowBuilder, RowError, Slot, build_rows, place
from hardcells.spice_lines import joined

CELLS = Path(__file__).resolve().parents[1] / "cells"


def schematic_size(cell, name):
    """(L, W) in um of one transistor in a cell's CDL."""
    for line in joined((CELLS / cell / f"{cell}.cdl").read_text()):
        words = line.split()
        if words and words[0] == name:
            values = dict(word.upper().split("=") for word in words if "=" in word)
            return float(values["L"].rstrip("U")), float(values["W"].rstrip("U"))
    raise KeyError(f"{name} is not in {cell}")


def channels(path):
    """(length along x, width along y) in um of every gate, GatPoly over Activ, in a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    found = []
    for gate in (activ & poly).merged().each():
        box = gate.bbox()
        found.append((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)))
    return found


def check_size(path, length, width):
    found = channels(path)
    if len(found) != 1:
        raise ValueError(f"{path.name}: {len(found)} gates, one expected")
    drawn_length, drawn_width = found[0]
    if drawn_length != length or drawn_width != width:
        raise ValueError(f"{path.name}: gate {drawn_length} by {drawn_width} um, schematic L {length} W {width}")


def transistor(path, kind, length, width, row=0):
    """One MOSFET through the row engine's PDKMaster layout, placed as the engine places it."""
    cell = Cell("device", 8 * t.SITE_WIDTH)
    centre = t.NMOS_CHANNEL[0] + width / 2 if kind == "n" else t.PMOS_CHANNEL[1] - width / 2
    pdk.put(cell, rows.mosfet(kind, length, width, 0.23), 1.92, round(centre, 3), row)
    cell.write(path)
    return path


# SIZES IN THE EXPORTED GDS

@pytest.mark.parametrize("cell, name, row", [
    ("hc_dff_basic_1", "MN_TG1", 0),
    ("hc_dff_basic_1", "MP_Q", 1),
    ("hc_celem_1", "MN_KB", 1),
    ("hc_celem_1", "MP_KB", 0),
])
def test_transistor_has_its_schematic_size(cell, name, row, tmp_path):
    length, width = schematic_size(cell, name)
    kind = "n" if name.startswith("MN") else "p"
    check_size(transistor(tmp_path / "device.gds", kind, length, width, row), length, width)


@pytest.mark.parametrize("drawn", [0.29, 0.31])
def test_transistor_of_the_wrong_width_fails(drawn, tmp_path):
    length, width = schematic_size("hc_dff_basic_1", "MN_TG1")
    path = transistor(tmp_path / "device.gds", "n", length, drawn)
    with pytest.raises(ValueError, match=r"schematic L 0\.13 W 0\.3"):
        check_size(path, length, width)


def test_long_transistor_of_the_wrong_length_fails(tmp_path):
    length, width = schematic_size("hc_celem_1", "MN_KB")
    path = transistor(tmp_path / "device.gds", "n", length - 0.01, width)
    with pytest.raises(ValueError, match=r"gate 1\.79 by 0\.3 um"):
        check_size(path, length, width)


def drawn_gate(path, length, width):
    """A bare gate in nm, off the drawing grid, to find the check's resolution."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gate")
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(db.Box(-300, 0, 300, width))
    top.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.Box(-length // 2, -180, length - length // 2, width + 180))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("length, width, passes", [(130, 300, True), (130, 301, False), (131, 300, False)])
def test_one_nanometre_off_fails(length, width, passes, tmp_path):
    path = drawn_gate(tmp_path / "gate.gds", length, width)
    if passes:
        check_size(path, 0.13, 0.30)
    else:
        with pytest.raises(ValueError, match="schematic"):
            check_size(path, 0.13, 0.30)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        check_size(tmp_path / "none.gds", 0.13, 0.30)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("MN_TG1 dn ckb m VSS sg13_lv_nmos W=0.30u L=0.13u\n")
    with pytest.raises(RuntimeError):
        check_size(path, 0.13, 0.30)


def test_gds_without_a_gate_fails(tmp_path):
    cell = Cell("empty", t.SITE_WIDTH)
    frame(cell)
    cell.write(tmp_path / "empty.gds")
    with pytest.raises(ValueError, match="0 gates"):
        check_size(tmp_path / "empty.gds", 0.13, 0.30)


def test_schematic_without_the_device_fails():
    with pytest.raises(KeyError, match="MN_XX"):
        schematic_size("hc_dff_basic_1", "MN_XX")


# WIDTHS ON THE GRID

@pytest.mark.parametrize("wn, passes", [(0.31, True), (0.305, False)])
def test_width_off_the_grid_fails(wn, passes):
    row = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a", wn=wn, names=("MN", "MP")), Slot("y", "y")],
              tracks={})
    if passes:
        place(row)
    else:
        with pytest.raises(RowError, match="gate MN/MP has NMOS width 0.305"):
            place(row)


# DIFFUSION OF THE ROW CELLS

def row_band(row):
    low, high = t.NMOS_DIFF[0], t.PMOS_DIFF[1]
    if row == 1:
        low, high = t.mirror(high), t.mirror(low)
    return db.Region(db.DBox(-1, low, 20, high).to_itype(0.001))


@pytest.mark.parametrize("module", [hc_dff_basic_1, hc_celem_1])
def test_devices_fill_the_engine_outline_exactly(module):
    cell = module.build()
    for spec in (module.LOWER, module.UPPER):
        outline = RowBuilder(Cell("outline", module.WIDTH), spec)._outline()
        bridges = db.Region()
        for x0, x1 in spec.bridge.values():
            bridges.insert(db.DBox(x0, t.PMOS_CHANNEL[1], x1, t.mirror(t.PMOS_CHANNEL[1])).to_itype(0.001))
        drawn = (cell.region("Activ") - bridges) & row_band(spec.row)
        assert (drawn ^ outline).is_empty()


def short_of_psd(cell):
    """P+ diffusion of the device bands that pSD encloses by less than pSD.c."""
    bands = db.Region()
    for row in (0, 1):
        low, high = t.band("p", row, "diff")
        bands.insert(db.DBox(-1, low, cell.width + 1, high).to_itype(0.001))
    p_diffusion = cell.region("Activ") & bands
    return p_diffusion.sized(round(t.PSD_C * 1000)) - cell.region("pSD")


@pytest.mark.parametrize("module", [hc_dff_basic_1, hc_celem_1])
def test_pmos_diffusion_holds_psd_enclosure_beside_an_empty_site(module):
    assert short_of_psd(module.build()).is_empty()


def test_residual_diffusion_beside_a_narrower_device_gets_psd():
    items = [Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y"), Gate("b", "b", wn=0.96, wp=1.24), Slot("z", "z")]
    lower = Row(row=0, items=items, tracks={"a": 1, "b": 2, "y": 3, "z": 0})
    upper = Row(row=1, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y")], tracks={"a": 1, "y": 2})
    cell = Cell("probe", 5 * t.SITE_WIDTH)
    frame(cell)
    builders = build_rows(cell, lower, upper)
    assert not builders[0].rest.is_empty()
    assert short_of_psd(cell).is_empty()


@pytest.mark.parametrize("start, short", [(0.11, False), (0.105, True)])
def test_band_psd_alone_at_the_cell_edge(start, short):
    cell = Cell("probe", 2 * t.SITE_WIDTH)
    frame(cell)
    low, high = t.band("p", 0, "diff")
    cell.box("Activ", start, low + 0.2, 0.5, low + 0.6)
    assert short_of_psd(cell).is_empty() is not short
