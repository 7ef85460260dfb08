# How each cell is drawn

Three generators were tried for the tap, the fill and hc_dff_basic_1, in this order, on a
canvas of our row template (half-row height 3.78, placement grid 0.48, rails 0.44, well
edge 1.75):

1. c4m-flexcell's factory, its row mirrored to double height, with our own tie and rail
   handling;
2. PDKMaster's MOSFET and contact layouts from c4m-pdk-ihpsg13g2, placed by our data;
3. klayout.db with the kit's layer numbers (`hardcells/layout.py`, `hardcells/rows.py`).

The attempts with generators 1 and 2 are kept in `hardcells/trials/flexcell.py`
(`make trials` writes them to `build/trials/`). On 2026-12-19 each attempt was judged
alone beside hc_tap_dh by `signoff run --only drc` in a scratch copy of the project,
with a scratch configuration, schematic and LEF for each trial cell. Those staging files
are not in the repository. The rule counts below come from that run.

## Summary

| cell | kept | generator 1 | generator 2 |
|---|---|---|---|
| hc_fill_dh | klayout.db | pSD.b (4) | clean, the same layout shape for shape |
| hc_tap_dh | klayout.db | clean only with our rails and ties, and then its tie columns have no contacts | clean, the same layout shape for shape |
| hc_dff_basic_1 | klayout.db row engine | no cell within our bands | transistors only, no wiring |
| hc_celem_1 | klayout.db row engine | not tried | not tried |

## hc_fill_dh

The factory's fill adds a 0.31-high pSD strip at each edge, and that strip leaves a
notch against the tap's pSD column (pSD.b, 4). Generator 2 draws our frame with the tie
contacts taken from PDKMaster and passes DRC. An XOR of every drawn layer against the
klayout.db cell found no difference (2026-12-19), because both place the same contacts
from the same template numbers. The
library keeps the klayout.db module, which draws the frame that every other cell shares;
the plan's rule of keeping the first clean generator would have given the same GDS.

## hc_tap_dh

With the factory's own rails and ties, the tie cell fails pSD.b (4), Cnt.b (8), Cnt.g1
(4) and Cnt.g2 (4). Without them (the factory's `set_width` replaced so that it draws
no rails, ties, well or implant bands, and our frame laid on top), the factory's
two-site tie with maximum diffusion passes DRC. Its diffusion columns carry no contacts
of their own, though; they only merge into the contacted ties under the rails, so the
cell ties the wells no more densely than any other cell. The tap is meant to add ties,
so that cell was not kept. Generator 2 with the tie columns of `hardcells/cells/hc_tap_dh.py`
passes, and the same XOR found no difference from the klayout.db cell; the klayout.db
module is kept, as for the fill.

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
flip-flop and never met LVS. The wiring was then done by our own row engine
(`hardcells/rows.py`), which draws with klayout.db; the kept cell therefore counts as
generator 3.

The first row-engine cell was 15 sites wide. The present one is 11 sites (5.28 by 7.56
um), with both rows in single shared diffusions up to one break each. Four changes to
the engine made that possible, and every later cell has them:

- diffusion contacts kept out of the channel, so that tracks pass over the slots of wide
  devices;
- Metal2 columns that land on the PMOS contacts of a net's slots in both rows, so that
  the column itself spans only the two PMOS bands and the rail;
- GatPoly columns through a widened diffusion break of both rows, with the well tie
  opened under the rail;
- tracks drawn at the least Metal1 width between their landings.

`cells/hc_dff_basic_1/notes.md` describes the placement, the wiring and the delay
figures of each step.

## hc_celem_1

The C-element was drawn by the row engine from the start. Generators 1 and 2 were not
tried for it, because neither gave a wired hc_dff_basic_1. It passed `signoff run --only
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
