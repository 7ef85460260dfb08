# Row template

Every hardcells cell is double height: two rows of 3.78 um, the upper one the mirror
image of the lower about y = 3.78. The cell sits on a pair of the kit's CoreSite rows
whose lower row is not flipped, so its rails read VSS, VDD, VSS from bottom to top and
R0 and MX are both legal placements. All numbers below are in um with y measured from
the cell's bottom edge. They are held once in `hardcells/template.py`, which every
generator and the LEF writer use.

## Site and rails

| item | value |
|---|---|
| site | `SITE hc_dh`, `CLASS CORE`, `SIZE 0.48 BY 7.56`, `SYMMETRY X Y`, in `lef/hc_site.lef` |
| cell height | 7.56 |
| cell width | a multiple of 0.48 |
| boundary | prBoundary from 0 to the width, 0 to 7.56 |
| VSS, Metal1 | y -0.22 to 0.22 and 7.34 to 7.78, full width |
| VDD, Metal1 | y 3.56 to 4.00, full width |
| rail width | 0.44, as the kit's cells |

Ground is on both outer rails and VDD on the shared middle rail. The two VSS rails are
separate pieces inside a cell and are joined by the block's power grid.

## Wells, implants and ties

| item | value |
|---|---|
| NWell | y 1.75 to 5.81, x from -0.24 to the width plus 0.24 |
| PMOS pSD | y 1.76 to 3.60 and 3.96 to 5.80, x from -0.07 to the width plus 0.07 |
| substrate tie | Activ y -0.15 to 0.15 and 7.41 to 7.71, in pSD y -0.18 to 0.18 and 7.38 to 7.74 |
| well tie | Activ y 3.63 to 3.93, without pSD |
| tie contacts | 0.16 squares on a 0.48 pitch, the first centred at x = 0.24 |

Wells and substrate are tied inside every cell under the rails, as the kit's cells do:
the substrate ties sit under the VSS rails and the well tie under the VDD rail, each
contacted to its rail. The tie Activ runs the full width, so abutting cells continue it.
hc_tap_dh adds a contacted tie column into each band and serves as the row-end cell.

## Device bands

| band | channel (gate over Activ) | diffusion |
|---|---|---|
| NMOS, lower row | 0.48 to 1.44 | 0.36 to 1.44 |
| PMOS, lower row | 2.06 to 3.30 | 2.06 to 3.42 |
| PMOS, upper row | 4.26 to 5.50 | 4.14 to 5.50 |
| NMOS, upper row | 6.12 to 7.08 | 6.12 to 7.20 |

The widest single finger is 0.96 um for NMOS and 1.24 um for PMOS; wider devices are
folded. Each edge follows from the kit's rules as below, and `tests/test_template.py`
moves each rule value and checks that its edge moves with it.

| edge | value | derived from |
|---|---|---|
| NMOS diffusion bottom | 0.36 | tie Activ top 0.15 plus Act.b (0.21), and tie pSD top 0.18 plus pSD.d (0.18) |
| NMOS channel bottom | 0.48 | tie pSD top 0.18 plus pSD.j (0.30) |
| NMOS diffusion and channel top | 1.44 | NWell edge 1.75 less NW.d (0.31) |
| PMOS diffusion and channel bottom | 2.06 | NWell edge 1.75 plus NW.c (0.31); pSD edge 1.76 plus pSD.i (0.30) |
| PMOS pSD top | 3.60 | well tie Activ 3.63 less pSD.d1 (0.03) |
| PMOS diffusion top | 3.42 | well tie Activ 3.63 less Act.b (0.21), and pSD top 3.60 less pSD.c (0.18) |
| PMOS channel top | 3.30 | pSD top 3.60 less pSD.i (0.30) |

## Routing tracks and pins

The block's tracks come from the ihp-sg13g2 platform's `make_tracks.tcl` in
OpenROAD-flow-scripts: Metal1 at a y pitch of 0.48 and Metal2 at an x offset of 0.0
and an x pitch of 0.42, both from the die origin. (The kit's technology LEF gives
Metal2 a pitch of 0.48; the platform's tracks override it.)

| item | value |
|---|---|
| Metal1 track lines in a cell | y = 0.48 k in the lower row, 7.56 - 0.48 k in the upper row |
| Metal2 tracks | x = 0.42 k from the die origin, so their offset inside a cell depends on its placement |
| pins | Metal1 bars, each crossing a Metal1 track line |
| pin bar | at least 0.21 high and 0.71 long |

Because the site is 0.48 wide and the Metal2 pitch 0.42, a cell meets the Metal2 tracks
at a different offset in every placement. A bar 0.71 long holds a Via1 (0.19) with its
Metal1 endcap enclosure (V1.c1, 0.05) at both ends around at least one Metal2 track
wherever the cell lands, and 0.21 of height gives the side enclosure (V1.c, 0.01).

Inside a cell, NMOS sit against the outer edge of their band and PMOS against the VDD
rail, and signals run on four channel tracks per row between the two diffusions, at a
0.39 pitch, centred at y = 1.06, 1.45, 1.84 and 2.23 in the lower row and at their mirror
images in the upper row. A track is drawn 0.16 wide, and 0.21 wide only where a contact,
a Via1 or a pin bar lands on it, which keeps the coupling between neighbouring tracks
down. The first three tracks contain a Metal1 track line of the block; pins are placed
on those.

Diffusion contacts stay outside the channel whatever the device width: in the lower row
an NMOS contact is centred no higher than y = 0.63 and a PMOS contact no lower than
2.66, so every track can pass over every slot and a Via1 landing on the contact nearest
the channel still clears the first and last track. A wide device therefore has fewer
contacts than its width would hold.

A gate longer than 0.13 um keeps the same distance from its neighbours' contacts, so they
stand off by half the extra length on each side. The inner node of a series pair, a net
found in no other slot, gate, pin or column of its row, is left as bare diffusion with no
contact and no track.

Gates reach their tracks in poly. A diffusion contact reaches its track in Metal1 where
no other net's track lies in the way, and otherwise through Via1 and a short Metal2
riser. A net that lives in both rows crosses the VDD rail in one of two ways:

- a Metal2 column, landing in each row on a slot of the net at its x (on the PMOS
  contact, the one nearest the rail) or else on the net's track;
- a GatPoly column through a diffusion break of each row, with the well tie opened
  under the rail for it. The break must be widened by 0.06 over the least, so that the
  poly keeps Gat.d (0.07) from both diffusions, and the column's contact in each row
  moves along its track where a wide device beside the break leaves no room on the
  column's centre.

Metal2 inside a cell is an obstruction to the router, which reaches a pin through a
Via1 on a Metal2 track. A pin bar therefore needs a stretch of at least 0.42 (one
Metal2 pitch) of possible Via1 centres that keep 0.21 from every Metal2 shape of the
cell at the pin's height.

A Metal2 column that crosses the VDD rail cannot sit under a power stripe of the block.
The platform's power grid joins each Metal1 followpin to the TopMetal1 stripes through a
Via1 to TopVia1 stack, drawn before placement, whose Metal2 covers the rail for 1.84 um
under a 2.2 um stripe. In the first routed block this shorted a column of hc_dff_basic_1
to VDD, which only the block's LVS found. The block no longer keeps placement out from
under the stripes, so its LVS fails on such shorts until the cells keep Metal2 off the VDD
rail (Test block, section Results).
