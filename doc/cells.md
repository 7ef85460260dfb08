# How each cell is drawn

Three generators were tried for the tap, the fill and hc_dff_basic_1, in this order, on a
canvas of our row template (half-row height 3.78, placement grid 0.48, rails 0.44, well
edge 1.75):

1. c4m-flexcell's factory, its row mirrored to double height, with our own tie and rail
   handling;
2. PDKMaster's MOSFET and contact layouts from c4m-pdk-ihpsg13g2, placed by our data;
3. klayout.db with the kit's layer numbers (`hardcells/layout.py`, `hardcells/rows.py`).

The attempts with generators 1 and 2 are kept in `hardcells/trials/flexcell.py`.
`make trials` builds each of them and stages it under `build/trials/NAME/` with its GDS,
a CDL, a LEF and a signoff configuration of its own (`hardcells/trials/drc.py`). It then
runs `signoff run build/trials/NAME/NAME.toml --only drc -j 2` from the project root, one
attempt after another, with the trial cell placed beside hc_tap_dh from the library's own
views, and prints each attempt's width, result and failing rules with their counts. An
attempt that does not build is listed with its error, and the target fails only when a
report is missing or cannot be read. The schematics of the factory's inverter and
flip-flop hold the factory's circuit once for each row, and the other trial cells declare
their ports alone, since signoff's drc reads only the GDS and the LEF.

The rule counts below come from `make trials` on 2026-12-20 (signoff 1.6c, twelve attempts
in 211 s, branch trials at f2f6e16). In the row that signoff builds, violations that lie
inside the trial cell near a tap are counted again under hc_tap_dh, for example
hc_tap_dh/Act.c (48) beside `dff_x1`. They are the trial's own violations and are left out
below.

| attempt | width | drc | rules |
|---|---|---|---|
| flexcell_kit_inv_x1 | 1.44 | fail | CntB.b2 (20), Cnt.b (8), Cnt.f (8), CntB.a (8), CntB.d (8), CntB.a1 (4), CntB.h1 (4), CntB.j (4), M1.c1 (4), Act.c (2), Gat.b (1) |
| flexcell_kit_hc_fill_dh | 0.48 | fail | pSD.b (4) |
| flexcell_kit_hc_tap_dh | 0.96 | fail | Cnt.b (8), Cnt.g1 (4), Cnt.g2 (4), pSD.b (4) |
| flexcell_kit_hc_dff_basic_1 | 7.68 | fail | Cnt.b (144), CntB.b2 (88), Cnt.j (86), Cnt.f (48), Cnt.d (32), Act.c (28), M1.b (20), pSD.j (20), Cnt.g1 (14), Gat.f (14), CntB.a1 (12), CntB.h1 (12), Gat.b (12), M1.c1 (12), CntB.a (8), CntB.d (8), CntB.f (8), CntB.j (4), Gat.d (2), M1.e (2) |
| flexcell_inv_x1 | 1.44 | pass | |
| flexcell_hc_fill_dh | 0.48 | fail | pSD.b (4) |
| flexcell_hc_tap_dh | 0.96 | pass | |
| flexcell_hc_dff_basic_1 | | does not build | Not enough height for fitting one row |
| flexcell_rail48_hc_dff_basic_1 | 7.68 | fail | Act.c (52), pSD.i (48), Cnt.j (42), Cnt.f (30), Gat.b (24), pSD.j (24), Gat.c (20), Act.b (16), Cnt.d (16), Gat.f (14), M1.b (12), pSD.d (4), Cnt.b (2), Gat.d (2), Cnt.g2 (1) |
| pdkmaster_hc_fill_dh | 0.48 | pass | |
| pdkmaster_hc_tap_dh | 0.96 | pass | |
| pdkmaster_hc_dff_basic_1 | 8.64 | pass | transistors only, no signal wiring |

## Summary

| cell | kept | generator 1 | generator 2 |
|---|---|---|---|
| hc_fill_dh | generator 2 | pSD.b (4) | clean |
| hc_tap_dh | generator 2 | clean only with our rails and ties, and then its tie columns have no contacts | clean |
| hc_dff_basic_1 | row engine, devices and tie contacts from PDKMaster, wiring in klayout.db | no cell within our bands | every transistor, diffusion contact, gate contact and rail tie contact of the kept cell |
| hc_celem_1 | row engine, devices and tie contacts from PDKMaster, wiring in klayout.db | not tried | every transistor, diffusion contact, gate contact and rail tie contact of the kept cell |
| hc_latch_dice_1 | row engine, devices and tie contacts from PDKMaster, wiring and poly columns in klayout.db | not tried | every transistor, diffusion contact, gate contact and rail tie contact of the kept cell |

In every cell the rails, the well, the implant bands and the tap's column boxes are
klayout.db boxes from the row template (`hardcells/layout.py`), because PDKMaster has no
layout of its own for them.

## hc_fill_dh

The factory's fill adds a 0.31-high pSD strip at each edge, and that strip leaves a
notch against the tap's pSD column (pSD.b, 4). Without the factory's rails and ties the
fill keeps the same pSD and fails pSD.b (4) as well.

Generator 2 draws our frame with the tie contacts taken from PDKMaster, and the library
builds the fill this way. Each tie contact under a rail is the kit's Cont layout with its
own Activ, Metal1 and, on a substrate tie, pSD, and all of these lie inside the frame's
boxes. The merged cell is therefore the earlier klayout.db drawing shape for shape, and
`make layout` writes the same GDS bytes as before. `tests/test_generators.py` builds the
cell with both contact drawings and holds the XOR of every drawn layer empty. The frame is
shared, so every row cell takes its rail tie contacts from PDKMaster too.

## hc_tap_dh

With the factory's own rails and ties, the tie cell fails pSD.b (4), Cnt.b (8), Cnt.g1
(4) and Cnt.g2 (4). Without them (the factory's `set_width` replaced so that it draws
no rails, ties, well or implant bands, and our frame laid on top), the factory's
two-site tie with maximum diffusion passes DRC. Its diffusion columns carry no contacts
of their own, though; they only merge into the contacted ties under the rails, so the
cell ties the wells no more densely than any other cell. The tap is meant to add ties,
so that cell was not kept.

The library builds the tap with generator 2. Both rows place their column contacts (two
on the substrate column, two on the well column) through the same PDKMaster tie contact
as the frame, and the column Activ, pSD, the pSD opening and the Metal1 straps stay
klayout.db boxes. The XOR test covers the tap as it does the fill.

## hc_dff_basic_1

Generator 1 cannot place the factory's flip-flop inside our device bands:

- with the factory's rails and ties on a 0.44 rail, `dff_x1` builds at 7.68 wide and
  fails twenty rules, among them Cnt.j (86), Cnt.b (144), CntB.b2 (88), Act.c (28) and
  pSD.j (20);
- with our rails and ties, it stops with "Not enough height for fitting one row";
- the factory's rail width only sets where its diffusion starts. It builds the cell up
  to a rail of 0.48, which starts the NMOS diffusion at 0.25 or lower against our 0.36
  (0.48 for the gate), and then fails Act.c (52), pSD.i (48), Cnt.j (42), pSD.j (24)
  and more. From 0.50 to 0.56 it stops on an assertion without a message, and from 0.58
  on with the height error.

The earlier measurement of inv_x1 partly stands: with the factory's rails and ties it
fails the CntB family, Cnt.f and M1.c1 again, plus Act.c, Gat.b and Cnt.b, while with
our rails and ties inv_x1 is clean. LU.a appeared only without a tap cell beside it.

Generator 2 placed the 24 transistors with contacts, gate pads and supply straps on
our bands at 8.64 wide and passed DRC, but it drew no signal wiring, so it was never a
flip-flop and never met LVS. The wiring is done by our own row engine
(`hardcells/rows.py`), which now places its devices through generator 2 as well (see
Devices of the row cells).

The first row-engine cell was 15 sites wide. The next was 11 sites (5.28 by 7.56 um),
with both rows in single shared diffusions up to one break each. Four changes to the
engine made that possible, and every later cell has them:

- diffusion contacts kept out of the channel, so that tracks pass over the slots of wide
  devices;
- Metal2 columns that land on the PMOS contacts of a net's slots in both rows, so that
  the column itself spans only the two PMOS bands and the rail;
- GatPoly columns through a widened diffusion break of both rows, with the well tie
  opened under the rail;
- tracks drawn at the least Metal1 width between their landings.

That cell ran m, ckbb and s across the VDD rail in Metal2, which the rail keep-out of the
row template later ruled out. Redrawn with every crossing below Metal2, the cell is 13
sites (6.24 by 7.56 um): m and s cross as P+ bridges, which must stand 0.53 from a side,
and ckb and ckbb as two GatPoly columns through widened breaks. The notes of
hc_dff_basic_1 describe the placement, the wiring, the delay figures of each step and the
searches for a narrower ordering.

## hc_celem_1

The C-element was drawn by the row engine from the start. Generator 1 was not tried for
it, because it gave no hc_dff_basic_1 within our bands, and its devices come from
generator 2 as those of every row cell do. It passed `signoff run --only
drc,lvs,pex,lef,abutment,original` at 7 sites, where the upper row's long keeper gate
sets the width.

Two changes to the engine came with it, and neither moves a shape of the earlier cells
(`make layout` gave hc_dff_basic_1 byte for byte as before):

- a gate may be longer than 0.13 um, and its neighbours then stand off by half the extra
  length, which the keeper needs;
- a net found once in a row, in a slot between two gates of its kind, is bare diffusion
  with neither contact nor track, as the inner node of a series pair.

`cells/hc_celem_1/notes.md` gives the circuit, the keeper margin at each corner and the
placement.

## Devices of the row cells

The row engine (`hardcells/rows.py`) places every transistor of hc_dff_basic_1 and
hc_celem_1 from PDKMaster's layout factory for c4m-pdk-ihpsg13g2, at the positions it
computes from the cell's placement data, and exports each through pdkmaster-io-klayout.
Each contact stack on diffusion and each gate contact is placed the same way: 24
transistors, 32 contact stacks and 18 gate contacts in hc_dff_basic_1, and 10, 12 and 5 in
hc_celem_1. klayout.db still draws the frame's boxes, the GatPoly from each device to its
contact, the poly columns, the Metal1 tracks, straps and risers, Via1 and Metal2.

PDKMaster draws a transistor symmetric about its gate. Each device gets the widest source
and drain that stay inside the row's diffusion, up to both slot centres and over the outer
half of a slot at a row end. A device nearer one slot than the other cannot always reach
the far one, so the engine draws the diffusion it leaves, 0.33 of 12.65 um² in
hc_dff_basic_1 (beside MN_Q, MP_Q and MN_M) and 0.23 of 5.94 um² in hc_celem_1 (beside
MN_Y and MP_Y), with pSD at 0.18 um on its P+ part.

Every layer but pSD came out the same shape for shape as the klayout.db devices gave, and
Magic extracts the same netlists (12.28 and 4.717 fF of wiring). PDKMaster encloses P+ by
the full 0.18 um of pSD.c, so pSD now runs 5 nm past our band at the cell edges. That
also removed the pSD.c fault that hc_dff_basic_1 had beside an empty site: the kit's two
decks, run on a row of tap, empty site, hc_dff_basic_1, empty site, hc_celem_1, empty site
and tap, as drawn and mirrored, found pSD.c six times with the earlier cells and none with
these.

The engine refuses a device width off the 0.01 um grid, because PDKMaster centres a device
on its width and rounds to the nanometre without a warning, which would put both
diffusion edges off the 5 nm grid. `tests/test_row_devices.py` builds single transistors
through this path and holds their gate length and width in the exported GDS to the
schematic.

`signoff run signoff/hardcells.toml --only drc,lvs,pex,lef,abutment,original -j 2` passed
every check on both cells at 11 and 7 sites (branch rowdevices at e7df2cf, 2026-12-20), and
with the tap and fill of generator 2 added, the same subset with rebuilt passed for all
four cells (branch tapfill at 374d6c3).
