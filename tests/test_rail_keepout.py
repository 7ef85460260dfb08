from pathlib import Path

import klayout.db as db
import pytest

from hardcells import keepout
from hardcells import template as t
from hardcells.build import CELLS, generator
from hardcells.keepout import KeepoutError
from hardcells.layout import Cell, frame

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "keepout"
BLOCK_DEF = ROOT / "build" / "block" / "6_final.def"


# THE BANDS
def test_bands_follow_the_via_stack_and_the_wide_metal2_space():
    assert t.STACK_M2_HALF == pytest.approx(0.145)
    assert t.KEEPOUT_HALF == pytest.approx(0.385)
    assert t.keepout_bands() == [(-0.385, 0.385), (3.395, 4.165), (7.175, 7.945)]


# THE LIBRARY'S CELLS
@pytest.mark.parametrize("name", CELLS)
def test_every_row_cell_keeps_out_in_its_gds(name, tmp_path):
    gds = tmp_path / f"{name}.gds"
    generator(name).build().write(gds)
    assert keepout.gds_violations(gds) == []


@pytest.mark.parametrize("name", CELLS)
def test_every_row_cell_keeps_out_in_its_lef(name):
    assert keepout.lef_violations(ROOT / "lef" / f"{name}.lef", name) == []


# GDS AT THE BAND EDGES
def probe_gds(tmp_path, y0, y1, layer=(10, 0)):
    cell = Cell("probe", 2 * t.SITE_WIDTH)
    frame(cell)
    index = cell.layout.layer(*layer)
    cell.cell.shapes(index).insert(db.DBox(0.38, y0, 0.58, y1))
    path = tmp_path / "probe.gds"
    cell.write(path)
    return path


@pytest.mark.parametrize("y0, y1, hits", [
    (2.90, 3.395, 0), (2.90, 3.400, 1),      # below VDD
    (4.165, 4.60, 0), (4.160, 4.60, 1),      # above VDD
    (0.385, 0.80, 0), (0.380, 0.80, 1),      # above the lower VSS
    (6.80, 7.175, 0), (6.80, 7.180, 1),      # below the upper VSS
    (2.90, 4.60, 1),                         # across VDD
])
def test_metal2_at_the_band_edge_and_just_inside(tmp_path, y0, y1, hits):
    assert len(keepout.gds_violations(probe_gds(tmp_path, y0, y1))) == hits


@pytest.mark.parametrize("layer, hits", [((30, 0), 1), ((134, 0), 1), ((10, 2), 1), ((8, 0), 0), ((19, 0), 0)])
def test_layers_from_metal2_up_are_held_and_those_below_are_not(tmp_path, layer, hits):
    assert len(keepout.gds_violations(probe_gds(tmp_path, 3.5, 3.9, layer))) == hits


def test_missing_gds_fails(tmp_path):
    with pytest.raises(KeepoutError, match="does not exist"):
        keepout.gds_violations(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream at all")
    with pytest.raises(KeepoutError, match="cannot be read|top cell|prBoundary"):
        keepout.gds_violations(path)


def test_gds_without_boundary_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("probe")
    top.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 200, 200))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(KeepoutError, match="no prBoundary"):
        keepout.gds_violations(path)


# LEF AT THE BAND EDGES
def probe_lef(tmp_path, *edits):
    text = (CASES / "probe.lef").read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "probe.lef"
    path.write_text(text)
    return path


def test_probe_lef_at_both_edges_passes(tmp_path):
    assert keepout.lef_violations(probe_lef(tmp_path), "probe") == []


@pytest.mark.parametrize("old, new", [
    ("RECT 0.155 2.635 0.355 3.395 ;", "RECT 0.155 2.635 0.355 3.4 ;"),
    ("RECT 0.655 4.165 0.855 4.925 ;", "RECT 0.655 4.16 0.855 4.925 ;"),
    ("RECT 0.38 5.0 0.58 5.4 ;", "RECT 0.38 0.3 0.58 0.9 ;"),
    ("    LAYER Via1 ;\n      RECT 0.16 2.685 0.35 2.875 ;",
     "    LAYER Metal3 ;\n      RECT 0 7.2 0.96 7.3 ;"),
])
def test_lef_rectangle_just_inside_fails(tmp_path, old, new):
    assert len(keepout.lef_violations(probe_lef(tmp_path, (old, new)), "probe")) == 1


def test_metal1_in_the_band_is_allowed(tmp_path):
    path = probe_lef(tmp_path, ("RECT 0.175 0.5 0.335 3.25 ;", "RECT 0.175 0.5 0.335 3.7 ;"))
    assert keepout.lef_violations(path, "probe") == []


def test_missing_lef_fails(tmp_path):
    with pytest.raises(KeepoutError, match="does not exist"):
        keepout.lef_violations(tmp_path / "none.lef", "probe")


@pytest.mark.parametrize("old, new, message", [
    ("RECT 0.155 2.635 0.355 3.395 ;", "RECT 0.155 2.635 0.355 ;", "cannot be read"),
    ("RECT 0.655 4.165 0.855 4.925 ;", "RECT 0.655 4.165 0.8x5 4.925 ;", "not a number"),
    ("END probe", "END prob", "no complete MACRO"),
    ("SIZE 0.96 BY 7.56 ;", "SIZE 0.96 BY 3.78 ;", "not the template"),
    ("RECT 0.38 5.0 0.58 5.4 ;", "POLYGON 0.38 5.0 0.58 5.0 0.58 5.4 ;", "does not read"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    with pytest.raises(KeepoutError, match=message):
        keepout.lef_violations(probe_lef(tmp_path, (old, new)), "probe")


# THE VIA STACK OF A ROUTED BLOCK
def test_case_block_gives_the_stack_on_its_rail():
    placed, rails = keepout.rail_vias(CASES / "block.def")
    assert placed == [("via1_2_2200_440_1_5_410_410", 20.0, 13.78, 0.92, 0.145)]
    assert rails == {10.0, 13.78, 17.56}


def case_def(tmp_path, old, new):
    text = (CASES / "block.def").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "case.def"
    path.write_text(text.replace(old, new))
    return path


def test_taller_enclosure_is_read(tmp_path):
    path = case_def(tmp_path, "ENCLOSURE 50 125 5 50", "ENCLOSURE 50 125 5 60")
    assert keepout.rail_vias(path)[0][0][4] == pytest.approx(0.155)


@pytest.mark.parametrize("old, new, message", [
    ("ROWCOL 1 5  ;\n    - via2", "ROWCOL 1 x  ;\n    - via2", "cannot be read"),
    ("END VIAS\n", "", "no UNITS, VIAS or SPECIALNETS"),
    ("( 20000 13780 ) via1_2_2200_440_1_5_410_410", "( 20000 13780 ) Via1_XY", "no generated Via1 array"),
    ("      NEW Metal1 0 + SHAPE STRIPE ( 20000 13780 ) via1_2_2200_440_1_5_410_410\n", "", "no via on a Metal1"),
])
def test_garbled_or_empty_block_fails(tmp_path, old, new, message):
    with pytest.raises(KeepoutError, match=message):
        keepout.rail_vias(case_def(tmp_path, old, new))


def test_missing_block_fails(tmp_path):
    with pytest.raises(KeepoutError, match="does not exist"):
        keepout.rail_vias(tmp_path / "none.def")


def test_routed_block_stacks_equal_the_template():
    placed, rails = keepout.rail_vias(BLOCK_DEF)
    assert {round(half_height, 3) for *_, half_height in placed} == {t.STACK_M2_HALF}
    assert all(y in rails for _, _, y, _, _ in placed)
