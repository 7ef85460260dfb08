import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hardcells import primitives as pdk
from hardcells import rows
from hardcells import template as t
from hardcells.build import CELLS, generator
from hardcells.cells import hc_fill_dh, hc_tap_dh
from hardcells.layout import LAYERS, Cell, drawn_tie

ROOT = Path(__file__).resolve().parents[1]
TIE_CELLS = [hc_tap_dh, hc_fill_dh]


def build_gds(out, seed, names):
    environment = dict(os.environ, PYTHONHASHSEED=str(seed))
    return subprocess.run([sys.executable, "-m", "hardcells.build", "gds", str(out), *names],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def differing_layers(first, second):
    """Layers whose merged shapes or labels differ between two cells."""
    first.merge()
    second.merge()
    found = []
    for key in LAYERS:
        if key.endswith(".text"):
            labels = [sorted((shape.text.string, shape.text.x, shape.text.y) for shape in cell.cell.shapes(cell.index[key]).each())
                      for cell in (first, second)]
            if labels[0] != labels[1]:
                found.append(key)
        elif not (first.region(key) ^ second.region(key)).is_empty():
            found.append(key)
    return found


# TWO BUILDS

@pytest.mark.parametrize("name", CELLS)
def test_two_builds_give_the_same_gds(name, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    generator(name).build().write(first)
    generator(name).build().write(second)
    assert first.read_bytes() == second.read_bytes()


def test_two_build_runs_give_the_same_gds(tmp_path):
    # Separate processes with different hash seeds, so that set or dict order in
    # PDKMaster's layouts cannot hide behind one interpreter's state.
    for seed in (1, 2):
        run = build_gds(tmp_path / str(seed), seed, CELLS)
        assert run.returncode == 0, run.stderr
    for name in CELLS:
        first = (tmp_path / "1" / f"{name}.gds").read_bytes()
        assert first == (tmp_path / "2" / f"{name}.gds").read_bytes(), name


def test_build_of_an_unknown_cell_fails(tmp_path):
    run = build_gds(tmp_path, 1, ["hc_tap_dh_x"])
    assert run.returncode != 0
    assert "hc_tap_dh_x" in run.stderr
    assert not (tmp_path / "hc_tap_dh_x.gds").exists()


# PDKMASTER TIES AGAINST THE KLAYOUT.DB DRAWING

@pytest.mark.parametrize("module", TIE_CELLS, ids=lambda module: module.NAME)
def test_pdkmaster_ties_equal_the_drawn_ones(module):
    assert differing_layers(module.build(), module.build(tie=drawn_tie)) == []


@pytest.mark.parametrize("module", TIE_CELLS, ids=lambda module: module.NAME)
def test_tie_one_grid_step_off_is_found(module):
    def shifted(cell, x, y, p_type, row=0):
        pdk.tie(cell, x + 0.005, y, p_type, row)
    assert "Cont" in differing_layers(module.build(tie=shifted), module.build(tie=drawn_tie))


@pytest.mark.parametrize("module", TIE_CELLS, ids=lambda module: module.NAME)
def test_missing_tie_is_found(module):
    placed = []

    def all_but_first(cell, x, y, p_type, row=0):
        if placed:
            pdk.tie(cell, x, y, p_type, row)
        placed.append((x, y))
    assert differing_layers(module.build(tie=all_but_first), module.build(tie=drawn_tie)) == ["Cont"]


@pytest.mark.parametrize("module", TIE_CELLS, ids=lambda module: module.NAME)
def test_tie_on_the_wrong_layer_is_found(module):
    def on_poly(cell, x, y, p_type, row=0):
        y = y if row == 0 else t.mirror(y)
        cell.box("GatPoly", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    assert differing_layers(module.build(tie=on_poly), module.build(tie=drawn_tie)) == ["GatPoly", "Cont"]


# DRAWING GRID
# signoff runs the kit's deck without its off-grid rules, so the grid is held here.

def off_grid(path):
    """Vertices of the polygons in a GDS that lie off the kit's 5 nm drawing grid."""
    layout = db.Layout()
    layout.read(str(path))
    grid = round(t.GRID / layout.dbu)
    found = []
    for index in layout.layer_indexes():
        for polygon in db.Region(layout.top_cell().begin_shapes_rec(index)).each():
            found += [point for point in polygon.each_point_hull() if point.x % grid or point.y % grid]
    return found


@pytest.mark.parametrize("name", CELLS)
def test_cell_is_on_the_drawing_grid(name, tmp_path):
    path = tmp_path / f"{name}.gds"
    generator(name).build().write(path)
    assert off_grid(path) == []


@pytest.mark.parametrize("left, passes", [(0.105, True), (0.104, False)])
def test_box_one_nanometre_off_the_grid_fails(left, passes, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(left, 0.48, 0.5, 0.78))
    layout.write(str(tmp_path / "probe.gds"))
    assert (off_grid(tmp_path / "probe.gds") == []) is passes


def test_pdkmaster_device_of_an_odd_width_is_off_the_grid(tmp_path):
    # PDKMaster centres the device and rounds to the nanometre without a word, which is why
    # the row engine refuses widths off the 0.01 grid.
    cell = Cell("probe", 4 * t.SITE_WIDTH)
    pdk.put(cell, rows.mosfet("n", 0.13, 0.305, 0.23), 0.96, 0.6325)
    cell.write(tmp_path / "probe.gds")
    assert off_grid(tmp_path / "probe.gds") != []
