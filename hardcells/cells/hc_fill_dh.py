"""hc_fill_dh: one site of rails, wells and ties."""

from hardcells import template as t
from hardcells.layout import Cell, frame

NAME = "hc_fill_dh"
CLASS = "CORE SPACER"
WIDTH = t.SITE_WIDTH


def build():
    cell = Cell(NAME, WIDTH)
    frame(cell)
    return cell
