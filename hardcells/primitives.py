"""Devices and contacts from PDKMaster's layout factory for c4m-pdk-ihpsg13g2, placed into our cells."""

from functools import lru_cache

import klayout.db as db
from c4m.pdk.ihpsg13g2 import pdkmaster as kit
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import property_

from hardcells import template as t

PRIMS = kit.tech.primitives
ACTIV, POLY, CONT, PSD = PRIMS["Activ"], PRIMS["GatPoly"], PRIMS["Cont"], PRIMS["pSD"]
NMOS, PMOS = PRIMS["sg13g2_lv_nmos"], PRIMS["sg13g2_lv_pmos"]
layout_primitive = kit.layoutfab.layout_primitive


def put(cell, layout, x, y, row=0):
    """A PDKMaster layout, exported with pdkmaster-io-klayout, at (x, y) of the lower row or at its mirror in the upper row."""
    exported = export2db(layout, gds_layers=kit.gds_layers, cell_name="part")
    top = exported.cell("part")
    if row == 0:
        trans = db.ICplxTrans(1, 0, False, round(x * 1000), round(y * 1000))
    else:
        trans = db.ICplxTrans(1, 0, True, round(x * 1000), round(t.mirror(y) * 1000))
    for key, target in cell.index.items():
        if key.endswith(".text"):
            continue
        info = cell.layout.get_info(target)
        index = exported.find_layer(info.layer, info.datatype)
        if index is not None:
            cell.cell.shapes(target).insert(db.Region(top.shapes(index)).transformed(trans))


@lru_cache(maxsize=None)
def tie_contact(p_type):
    if p_type:
        return layout_primitive(prim=CONT, bottom=ACTIV, bottom_implant=PSD,
                                bottom_implant_enclosure=property_.Enclosure(t.PSD_C1))
    return layout_primitive(prim=CONT, bottom=ACTIV)


def tie(cell, x, y, p_type, row=0):
    """One tie contact with its Activ, Metal1 and, for a substrate tie, pSD."""
    put(cell, tie_contact(p_type), x, y, row)
