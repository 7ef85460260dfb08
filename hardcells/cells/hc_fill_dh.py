"""hc_fill_dh: one site of rails, wells and ties."""

from hardcells import template as t
from hardcells.layout import Cell, frame
from hardcells.primitives import tie as pdkmaster_tie

NAME = "hc_fill_dh"
CLASS = "CORE SPACER"
WIDTH = t.SITE_WIDTH


def build(tie=pdkmaster_tie):
    cell = Cell(NAME, WIDTH)
    frame(cell, tie=tie)
    return cell
