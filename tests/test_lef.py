import klayout.db as db
import pytest

from hardcells.cells import hc_fill_dh
from hardcells.views import lef

CDL = "cells/hc_fill_dh/hc_fill_dh.cdl"


def fill_gds(tmp_path, change=None):
    cell = hc_fill_dh.build()
    if change:
        change(cell)
    path = tmp_path / "cell.gds"
    cell.write(path)
    return path


def test_fill_writes_both_pins(tmp_path):
    text = lef.write_macro(fill_gds(tmp_path), CDL, hc_fill_dh.CLASS)
    assert "PIN VDD" in text and "PIN VSS" in text and "CLASS CORE SPACER ;" in text


def test_missing_pin_label_fails(tmp_path):
    def drop_vdd(cell):
        texts = cell.cell.shapes(cell.index["Metal1.text"])
        for shape in list(texts.each()):
            if shape.text.string == "VDD":
                texts.erase(shape)
    with pytest.raises(lef.LefError, match="no pin label for VDD"):
        lef.write_macro(fill_gds(tmp_path, drop_vdd), CDL, hc_fill_dh.CLASS)


def test_garbled_layer_fails(tmp_path):
    def stray_shape(cell):
        cell.cell.shapes(cell.layout.layer(8, 7)).insert(db.DBox(0, 1, 0.2, 1.2))
    with pytest.raises(lef.LefError, match="8/7"):
        lef.write_macro(fill_gds(tmp_path, stray_shape), CDL, hc_fill_dh.CLASS)


def test_label_off_metal_fails(tmp_path):
    def float_label(cell):
        cell.label("Metal1.text", "VDD", 0.24, 2.5)
    with pytest.raises(lef.LefError, match="lies on no Metal1"):
        lef.write_macro(fill_gds(tmp_path, float_label), CDL, hc_fill_dh.CLASS)


def test_height_just_off_the_site_fails(tmp_path):
    def taller(cell):
        cell.cell.shapes(cell.index["prBoundary"]).clear()
        cell.box("prBoundary", 0, 0, cell.width, 7.565)
    with pytest.raises(lef.LefError, match="height"):
        lef.write_macro(fill_gds(tmp_path, taller), CDL, hc_fill_dh.CLASS)


def test_width_just_off_the_site_grid_fails(tmp_path):
    def wider(cell):
        cell.cell.shapes(cell.index["prBoundary"]).clear()
        cell.box("prBoundary", 0, 0, 0.485, 7.56)
    with pytest.raises(lef.LefError, match="multiple"):
        lef.write_macro(fill_gds(tmp_path, wider), CDL, hc_fill_dh.CLASS)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lef.write_macro(fill_gds(tmp_path), tmp_path / "none.cdl", hc_fill_dh.CLASS)


def test_schematic_without_subckt_fails(tmp_path):
    cdl = tmp_path / "empty.cdl"
    cdl.write_text("* nothing here\n")
    with pytest.raises(lef.LefError, match="no .SUBCKT"):
        lef.write_macro(fill_gds(tmp_path), cdl, hc_fill_dh.CLASS)
