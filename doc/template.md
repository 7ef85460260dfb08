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
down. Where two landings of one net on one track come closer than M1.b (0.18), the gap
between them is drawn at landing height too, because the narrower wire would leave a
notch. The first three tracks contain a Metal1 track line of the block; pins are placed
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
  column's centre. In a row where the column meets a PMOS gate of its net, it runs into
  that gate instead, and a gate fed this way needs no track of its net in that row.

A net may cross in several GatPoly columns. hc_latch_dice_1 uses this for nb, whose PMOS
gates in the upper row (MP_C and MP_Q) are each fed by a column of their own from nb's
track in the lower row.

Metal2 inside a cell is an obstruction to the router, which reaches a pin through a
Via1 on a Metal2 track. A pin bar therefore needs a stretch of at least 0.42 (one
Metal2 pitch) of possible Via1 centres that keep 0.21 from every Metal2 shape of the
cell at the pin's height.

## Rail keep-out

The platform's power grid drops a Via1 to TopVia1 stack on every rail under each
TopMetal1 stripe, before placement, and nothing later checks the stacks against the
cells' obstructions. A stripe can sit at any x, so every cell must be correct under a
stack anywhere along each of its three rails. Nothing that a cell draws on Metal2 or
above may come within the Metal2 space of the stack's footprint:

| rail | keep-out band, y |
|---|---|
| lower VSS | -0.385 to 0.385 (0 to 0.385 inside the cell) |
| VDD | 3.395 to 4.165 |
| upper VSS | 7.175 to 7.945 (7.175 to 7.56 inside the cell) |

A net that lives in both rows therefore crosses the VDD rail below Metal2, through an
opening of the well tie, in GatPoly or, where the net is a PMOS diffusion in both rows, in
P+ Activ (section P+ bridges). Metal1 is the rail itself and is not held by the band.
`hardcells/template.py` holds the band once, and `tests/test_rail_keepout.py` holds the GDS
and the LEF pins and obstructions of every row cell to it.

The footprint follows from the platform's `pdn.tcl` and the kit's rules:

- `pdn.tcl` draws the Metal1 followpins 0.44 wide at a 7.56 pitch and the TopMetal1
  stripes 2.2 wide at a 75.6 pitch, and `add_pdn_connect` joins them, so pdngen places a
  generated Via1 array (`via1Array` of the technology LEF) where a stripe crosses a rail.
- The array's cuts are 0.19 squares, 0.22 apart (Via1 spacing). A 0.44 rail holds one row
  of them, so the Metal2 endcap enclosure of 0.05 (M2.c1) lies across the rail and the
  side enclosure of 0.005 along it. The stack's Metal2 is then 0.29 high, centred on the
  rail (0.145 either side), and 1.84 long under a 2.2 stripe (five cuts).
- Beside it we keep the 0.24 of M2.e (the spacing table's value for a line wider than
  0.39 with a parallel run over 1.0), which covers M2.b (0.21) as well. The stack's Metal2
  is narrower than 0.39, but a cell's Metal2 can run beside its 1.84 um for more than 1.0,
  and the wider value leaves room if pdngen ever encloses the cuts more generously.
- The band is 0.145 + 0.24 = 0.385 either side of each rail's centre line.

The block that `make block` routed on 2026-12-20 with the cells before this rule
(`build/block/6_final.def`) confirms the Metal2. Its VIAS section defines the stripe's stack as
`via1_2_2200_440_1_5_410_410` (CUTSIZE 190 190, CUTSPACING 220 220, ENCLOSURE 50 125 5 50,
ROWCOL 1 5), whose Metal2 is 1.84 by 0.29, and the ring's as `via1_2_5000_440_1_12_410_410`,
4.71 by 0.29. All 51 of them sit on the centre line of a followpin.
`tests/test_rail_keepout.py` reads the routed DEF and holds every such stack to 0.145
either side of its rail, so a change of the platform's grid fails there first.

The stack's Metal3 to Metal5 and TopMetal1 are larger than its Metal2 (the Metal5 under
TopVia1 is 0.62 high), but no cell draws above Metal2, and a cell that ever does needs a
band of its own for those layers.

## P+ bridges

A net whose PMOS diffusion sits at the same x in both rows can cross the VDD rail as a
strip of Activ under pSD, from the top of the lower row's PMOS (y 3.30) to its mirror
(y 4.26). The PMOS of both rows share one NWell, so the strip is simply a longer drain.
The well tie stops 0.21 (Act.b) from the strip, and the strip's pSD runs 0.18 (pSD.c) past
both of its sides, which leaves the tie's 0.03 of pSD.d1.

The pSD of two bridges and of both PMOS bands encloses the piece of tie between the
bridges, 0.36 high. pSD.l asks 0.25 um² of such a hole, so the pSD of two bridges must be
at least 0.695 apart, and their Activ 1.055. A bridge in a neighbouring cell closes the
same hole across the side, so each bridge keeps half of it, and its Activ stays 0.53 from
both sides. The first bridges drawn at 0.21 from a side failed signoff's abutment check on
pSD.b and pSD.l exactly there. A bridge is at least 0.15 wide (Act.a), and it keeps 0.07
(Gat.d) from the end caps of the gates beside its slot.

A bridge can also join the inner node of a series stack whose fingers stand at the same x
in both rows. Such a node has no track in either row, so it gets no contact, and the two
diffusions and the bridge are the whole net. The study layout of hc_latch_dice_1_alt
folds its PMOS write devices this way.

A piece of tie between two openings must hold Act.d (0.122 um²), so it is at least 0.41
long, and openings closer than that are merged. A piece at a cell side may meet a
neighbour whose tie is open there, so it is either 0.41 long by itself or the opening runs
out to the side.

| rule | value | source |
|---|---|---|
| bridge width | 0.15 or more | Act.a |
| tie to bridge | 0.21 | Act.b, and pSD.c with pSD.d1 |
| bridge to cell side | 0.53 or more | half of pSD.l's hole, and pSD.c |
| bridge to bridge | 1.055 or more | pSD.l's hole, and pSD.c on both |
| bridge to gate poly | 0.07 or more | Gat.d |
| piece of tie | 0.41 or more, or none | Act.d |

`hardcells/template.py` holds the values and `hardcells/rows.py` refuses a bridge that
breaks them, with tests at each limit in `tests/test_rows.py`. A bridge adds junction
area to its net, so the bridges of hc_dff_basic_1 are drawn at the least width.
