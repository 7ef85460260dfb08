import klayout.db as db
import pytest

from hardcells import primitives as pdk
from hardcells import rows
from hardcells import template as t
from hardcells.build import CELLS, generator
from hardcells.layout import Cell


@pytest.mark.parametrize("name", CELLS)
def test_two_builds_give_the_same_gds(name, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    generator(name).build().write(first)
    generator(name).build().write(second)
    assert first.read_bytes() == second.read_bytes()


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
