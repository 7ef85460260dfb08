"""hc_tap_dh: two sites of ties, with a tie column reaching into every band."""

from hardcells import template as t
from hardcells.layout import Cell, frame
from hardcells.primitives import tie as pdkmaster_tie

NAME = "hc_tap_dh"
CLASS = "CORE WELLTAP"
WIDTH = 2 * t.SITE_WIDTH

# TIE COLUMNS, lower row (the upper row is mirrored)
COLUMN = (0.33, 0.63)          # Activ, centred on the cell
SUB_COLUMN_TOP = 1.11          # substrate tie column, from the rail tie up
WELL_COLUMN_BOTTOM = 2.45      # well tie column, from the rail tie down
CONT_X = 0.48
SUB_CONT_Y = (0.48, 0.96)
WELL_CONT_Y = (2.88, 3.36)


def build(tie=pdkmaster_tie):
    cell = Cell(NAME, WIDTH)
    frame(cell, tie=tie)
    for row in (0, 1):
        _columns(cell, row, tie)
    return cell


def _y(row, y):
    return y if row == 0 else t.mirror(y)


def _columns(cell, row, tie):
    x0, x1 = COLUMN
    half = 0.08

    # substrate tie column and its pSD
    cell.box("Activ", x0, _y(row, 0), x1, _y(row, SUB_COLUMN_TOP))
    cell.box("pSD", x0 - t.PSD_C1, _y(row, 0), x1 + t.PSD_C1, _y(row, SUB_COLUMN_TOP + t.PSD_C1))
    for y in SUB_CONT_Y:
        tie(cell, CONT_X, y, True, row)
    cell.box("Metal1", CONT_X - 0.1, _y(row, 0), CONT_X + 0.1, _y(row, SUB_CONT_Y[-1] + half + 0.05))

    # well tie column, with the PMOS pSD opened around it (pSD.d1)
    cell.box("Activ", x0, _y(row, WELL_COLUMN_BOTTOM), x1, _y(row, t.ROW_HEIGHT))
    cell.cut("pSD", x0 - t.PSD_D1, _y(row, WELL_COLUMN_BOTTOM - t.PSD_D1), x1 + t.PSD_D1, _y(row, t.ROW_HEIGHT))
    for y in WELL_CONT_Y:
        tie(cell, CONT_X, y, False, row)
    cell.box("Metal1", CONT_X - 0.1, _y(row, WELL_CONT_Y[0] - half - 0.05), CONT_X + 0.1, _y(row, t.ROW_HEIGHT))
