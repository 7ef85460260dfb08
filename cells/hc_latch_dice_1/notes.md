# hc_latch_dice_1

A DICE latch with the function and ports of the kit's sg13g2_dlhq_1. Q follows D while GATE
is high and holds while GATE is low. The four storage nodes form a DICE ring, and the two
nodes that are written are cut from the ring while they are written (a clocked ring). Two
independent gate chains from the one GATE pin each write one of those nodes. The cell has 32
transistors and 20.64 um of gate width. The schematic is `hc_latch_dice_1.cdl` in this
folder, and the layout is 20 sites wide, 9.60 by 7.56 um (72.58 um², section Layout). The form with an unclocked ring, which we compared
it with, is kept beside it in `ring_alternative.cdl` as hc_latch_dice_1_alt. It has a study
layout of 27 sites (section Layout of the unclocked form), which is not part of the library.

| GATE | D | Q |
|---|---|---|
| 1 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | any | Q held |

| port | direction |
|---|---|
| D, GATE | input |
| Q | output |
| VDD, VSS | supply |

## Circuit

The ring holds four nodes a to d (nets na to nd). Each node has one PMOS pull-up gated by
the node before it and one NMOS pull-down gated by the node after it, so na and nc hold D
and nb and nd hold its complement. A strike on one node flips that node alone, and the other
three restore it.

The latch is written on na and nc. Each of them has its own write driver, a clocked inverter
from dn with its gate devices on the written node, and its own pair of hold devices in
series with its ring pull-up and pull-down. Chain 1 (gb1, gbb1) gates the write driver and
the hold devices of na and nothing else, and chain 2 (gb2, gbb2) those of nc. While GATE is
high each chain opens its write driver and cuts its node from the ring, so the write driver
never fights the ring. A strike on any chain net opens the write of one node only, and the
ring restores that node as it would after a strike on the node itself.

Q is driven from nb by one inverter. No write device drives nb, so a strike on a write path
reaches Q only through the ring.

| stage | devices | NMOS / PMOS W (um) |
|---|---|---|
| gate chain 1 | MN_G1B/MP_G1B (GATE to gb1), MN_G1BB/MP_G1BB (gb1 to gbb1) | 0.74 / 1.12 |
| gate chain 2 | MN_G2B/MP_G2B (GATE to gb2), MN_G2BB/MP_G2BB (gb2 to gbb2) | 0.74 / 1.12 |
| input inverter | MN_DI/MP_DI (D to dn) | 0.30 / 0.70 |
| write driver of na | MN_WDA/MP_WDA (gates on dn), MN_WGA/MP_WGA (gates on gbb1 and gb1, drains on na) | 0.30 / 0.70 |
| write driver of nc | MN_WDC/MP_WDC (gates on dn), MN_WGC/MP_WGC (gates on gbb2 and gb2, drains on nc) | 0.30 / 0.70 |
| ring | MN_A to MN_D, MP_A to MP_D | 0.30 / 0.70 |
| hold devices | MN_HA/MP_HA (gates on gb1 and gbb1, between na and MN_A/MP_A), MN_HC/MP_HC (gb2 and gbb2, nc) | 0.30 / 0.70 |
| output | MN_Q/MP_Q (nb to Q) | 0.96 / 1.24 |

Every device has L = 0.13 um and fits in one finger of the bands. The ring keeps the storage
sizes of the specification. The gate chains have the clock inverter sizes of hc_dff_basic_1
and the output has its output inverter. The write drivers and the hold devices stay at the
storage sizes, because with the node cut from the ring the write needs no strength (see
Write margin).

## Write margin

A write counts when Q and all four ring nodes stand within 10 % of the supply of their new
levels 2 ns after GATE falls. `write.sp` holds two instances of the latch, one with 0 stored
and D high and one with 1 stored and D low, each set at the operating point, and one GATE
pulse with 50 ps edges. `python -m hardcells.latch_dice write` runs it at each corner and
finds by bisection:

- the shortest GATE pulse that writes, as its width at half swing, to 1 ps
- the same with every write device (MN_W and MP_W) 20 % narrower
- the narrowest write devices that still write with a 1 ns pulse, as a share of their
  drawn width, to 0.01. The search starts at 0.50, where the clocked form's NMOS write
  devices reach the least width of the kit's model (0.15 um).

Each form must write at every corner with its write devices 20 % narrower, and the command
fails where one does not. The figures below are from `python -m hardcells.latch_dice all` on
2026-12-20 (deck `write.sp`, two workers). sf and fs were run at 1.20 V and 27 C.

| corner | clocked pulse (ps) | clocked, write 20 % narrower (ps) | clocked least width | unclocked pulse (ps) | unclocked, write 20 % narrower (ps) | unclocked least width |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 84 | 94 | 0.50 or less | 121 | 182 | 0.62 |
| ss_1p08V_125C | 146 | 163 | 0.50 or less | 199 | 341 | 0.69 |
| sf_1p20V_27C | 94 | 104 | 0.50 or less | 145 | 299 | 0.73 |
| fs_1p20V_27C | 77 | 86 | 0.50 or less | 157 | 334 | 0.74 |
| ff_1p32V_m40C | 57 | 63 | 0.50 or less | 77 | 125 | 0.65 |

The clocked form writes at every corner with its write devices at half their width, and it
needs a GATE pulse of 146 ps at ss (163 ps with the write devices 20 % narrower). The
unclocked form still writes with its write devices 26 % narrower at its worst corner (fs,
and 27 % at sf). Its pulse grows much more when they are narrowed, because the write driver
then wins the fight with the ring only slowly.

## The unclocked form

hc_latch_dice_1_alt has the same ring, gate chains, output and chain rule, but no hold
devices, so each write driver must overpower the ring devices of its node. Pulling na down
fights the ring PMOS and is hardest at sf. Pulling it up fights the ring NMOS and is hardest
at fs. Scratch runs on 2026-12-20 of an earlier form of the write deck, with only the NMOS
or only the PMOS write devices narrowed and a 1 ns pulse (neither was committed), found
least widths of 0.67 um (NMOS, sf) and 1.24 um (PMOS, fs). We drew 0.90 um and 1.68 um,
three and 2.4 times the storage devices, which meets the 20 % rule with some room. The input
inverter drives four of these gates and is 0.74/1.12 um. The four PMOS write devices are
wider than the widest PMOS finger of the bands (1.24 um), so they are drawn as two fingers
of 0.84 um each.

## Comparison

Both forms were run on the schematic on 2026-12-20, with two workers. The delays and the
power are from `python -m hardcells.latch_dice all`, the run that gave the write margins
above (568 s in all, of which write took 168 s and timing 241 s). The critical charge is
from a later `python -m hardcells.latch_dice strikes`, after the driver took the latch
states and the ladder bench of `hardcells.seu` (197 s, 127 s for the clocked form and 69 s
for the unclocked one). The charges that both runs found were the same.

The delays and the power come from `timing.sp` at tt_1p20V_27C and ss_1p08V_125C, with 11.47
fF on Q (four sg13g2_inv_1 inputs) and 50 ps input edges. D to Q is taken with GATE held
high, D rising at 1 ns and falling at 3 ns. GATE to Q and the power come from a second
instance with GATE at 40 MHz and D toggling once a cycle while GATE is low. Its rising and
falling Q edges at 130 and 155 ns are timed, and its supply power is averaged from 100 to
300 ns. The kit's sg13g2_dlhq_1 runs in the same deck under the same conditions.

The critical charge comes from the benches of `hardcells.seu` at ss_1p08V_125C, in the two
held states of their latch kind (GATE low, 0 or 1 stored, D at the complement). The single
targets are every net except the supplies and the inputs, the gate chain nets included, and
each is searched up to 200 fC by bisection and by sweep. The ladder bench strikes every
drain of those nets, of either type, at 5, 10, 20, 40, 60, 80, 100, 150 and 200 fC. The
pairs are the benches' pairs of the holding ring. The chain pairs are every sensitive drain
of chain 1 with every one of chain 2, and every chain drain with the node that its chain
writes, as "Design review", section "Review of the critical-charge benches", row 21 asks
for. The benches do not list these yet, so the driver builds them.

| figure | clocked ring (kept) | unclocked ring | sg13g2_dlhq_1 |
|---|---|---|---|
| transistors | 32 | 28 | 18 |
| gate width (um) | 20.64 | 25.82 | 13.43 |
| gate fingers, folded at the band limit | 32 | 32 | |
| D to Q rise / fall, tt (ps) | 244.3 / 224.1 | 298.5 / 267.9 | 203.7 / 177.0 |
| D to Q rise / fall, ss (ps) | 386.6 / 356.8 | 459.7 / 438.4 | 314.6 / 275.8 |
| GATE to Q rise / fall, tt (ps) | 211.0 / 223.0 | 264.0 / 245.1 | 181.8 / 183.0 |
| GATE to Q rise / fall, ss (ps) | 332.3 / 356.5 | 407.3 / 407.3 | 280.9 / 286.5 |
| power at 40 MHz, tt (uW) | 2.371 | 3.904 | 1.575 |
| power at 40 MHz, ss (uW) | 1.912 | 3.190 | 1.269 |
| least single charge, ss | > 200 fC (24 targets) | > 200 fC (20 targets) | |
| upsets on the ladder, ss | none of 504 strikes | none of 432 strikes | |
| least pair charge, ss | 7.0 fC | 8.2 fC | |
| least chain pair charge, ss | 43.4 fC | 47.1 fC | |
| shortest writing GATE pulse, ss | 146 ps | 199 ps | |
| narrowest write devices that write, worst corner | half width or less | 0.74 of drawn (fs) | |

No single strike upset either form up to 200 fC, in the searches or on the ladder, and no
strike left a latent flip. The write stack nets (wna, wpa, wnc and wpc) are not targets in
the held states, because each stands at the rail toward which its own drains pull it. In
both forms the least pair is a written node with nd, the node next to both written nodes: nc
and nd with 0 stored, and na and nd with 1 stored. The pair of the two written nodes (na
with nc) needs 12.7 fC in the clocked form and 20.5 fC in the unclocked one. We expect that
the drain capacitance of the unclocked form's wide write devices on both nodes makes most of
that difference, but it was not checked on its own. The least chain pair is gb1 with gb2
(NMOS drains, 1 stored) in both forms. The bisection and the sweep agreed within 0.90 steps
of 2 fC, and every strike delivered its charge within 0.34 %.

### After extraction

Both forms were then simulated on their extracted netlists, from `signoff extract` of the
library cell and of the study layout (Magic, capacitance only). The decks, corners, loads
and benches are those above. `python -m hardcells.latch_dice` reads the netlists with
`--extracted DIR`, and it stops where a netlist is missing, cannot be read, or differs from
the schematic in its ports or by more than 1 % in the gate width of either device type.
Every run below was made on 2026-12-20 on an 8-core machine with `--workers 2`.

| figure | clocked ring (kept) | unclocked ring | run |
|---|---|---|---|
| width (sites) | 20 | 27 | drawn |
| area (um²) | 72.58 | 97.98 | signoff drc, lvs and pex |
| wiring capacitance (fF) | 16.09 | 18.23 | sum of the extracted capacitors |
| D to Q rise / fall, tt (ps) | 314.3 / 290.0 | 343.5 / 308.0 | timing |
| D to Q rise / fall, ss (ps) | 511.9 / 473.6 | 542.6 / 522.6 | timing |
| GATE to Q rise / fall, tt (ps) | 256.4 / 265.9 | 314.0 / 298.1 | timing |
| GATE to Q rise / fall, ss (ps) | 413.5 / 434.9 | 496.4 / 510.7 | timing |
| power at 40 MHz, tt (uW) | 2.693 | 4.788 | timing |
| power at 40 MHz, ss (uW) | 2.201 | 4.003 | timing |
| least single charge, ss | > 200 fC (24 targets) | > 200 fC (20 targets) | strikes |
| upsets on the ladder, ss | none of 504 strikes | none of 432 strikes | strikes |
| least pair charge, ss | 8.0 fC | 9.4 fC | strikes |
| least chain pair charge, ss | 46.5 fC | 54.3 fC | strikes |

The runs were:

- timing: `python -m hardcells.latch_dice timing --form clocked --extracted build/extracted_ring --workers 2`
  (162 s) and the same with `--form unclocked` (136 s), both at tt_1p20V_27C and
  ss_1p08V_125C
- strikes: `python -m hardcells.latch_dice strikes --form clocked --extracted build/extracted_ring --workers 2`
  (152 s) and the same with `--form unclocked` (75 s), at ss_1p08V_125C
- the netlists: `signoff extract signoff/hardcells.toml hc_latch_dice_1 --to build/extracted_ring`,
  and the same for hc_latch_dice_1_alt with a scratch copy of the configuration that lists
  it (not committed)
- drc, lvs and pex of the study layout: `signoff run` on that scratch configuration with
  `--only drc,lvs,pex -j 2`, which passed all three
- the area is signoff's figure for the study layout and the 9.60 by 7.56 um outline of the
  library cell, and the wiring capacitance is the sum of the capacitors of each extracted
  netlist

The sg13g2_dlhq_1 rows of these runs are within 0.1 ps of those of the schematic runs,
because the kit cell is simulated from the kit's netlist in both.

Extraction slows both forms. D to Q grows by 29 to 33 % in the clocked form and by 15 to
19 % in the unclocked one, so the clocked form's lead in D to Q shrinks from 17 % to 7 %
at tt (rise and fall added) and to 7 % at ss. Its power stays 44 % lower at tt and 45 %
lower at ss. The pair charges rise by 1.0 and 1.2 fC. The least pair is still nd with a
written node (nc with nd at 0 stored and na with nd at 1 stored in the clocked form, na
with nd at 1 stored in the unclocked one), and the least chain pair is still gb1 with gb2
(NMOS drains, 1 stored). The bisection and the sweep agreed within 0.92 steps, and every
strike delivered its charge within 0.34 %. The clocked form's least pair equals the one
that `signoff run` found for the library cell at ss (section After extraction).

## Choice of ring

We keep the clocked ring. Against the unclocked ring it has 20 % less gate width, 39 % less
power at tt (40 % at ss) and a D to Q delay 17 % shorter at both corners. Its write does not
depend on a ratio with the ring, so it writes with half-width write devices at every corner,
while the unclocked form stops writing a little beyond 26 % narrower. Its four extra
transistors cost no gate fingers, because the unclocked form's 1.68 um PMOS must be folded.
Neither form upsets from a single node up to 200 fC at ss.

The price is the pair charge. Because na and nc are restored through a hold device in
series, the clocked ring's least pair is 7.0 fC against 8.2 fC, 15 % lower, and its least
chain pair is 43.4 fC against 47.1 fC. We judged that this does not outweigh 39 % of power
and 20 % of gate width, because the pair charge of the drawn cell will depend mostly on how
far the layout keeps nd from na and nc. A scratch run of the benches on 2026-12-20 with the
hold devices at 0.60/1.24 um (not committed) raised the least pair to 7.8 fC for 1.68 um
more gate width. Its delay and power were not run, and it was not kept.

After extraction the choice holds. The clocked form takes 20 sites against 27, 44 % less
power at tt and 45 % at ss, and a D to Q delay 7 % shorter at both corners. The unclocked
form keeps the higher pair charges (9.4 fC against 8.0 fC, and 54.3 fC against 46.5 fC
for the chain pairs), and neither form upsets from a single node up to 200 fC. Note that
the study layout was placed wide and not made compact, so its area and part of its wiring
overstate what a tight drawing would give. We expect its higher power and longer delay,
which the schematic runs show as well, to remain in a compact drawing, but that was not
checked.

## Layout

Placement and wiring are data in `hardcells/cells/hc_latch_dice_1.py`, drawn by the row
engine in `hardcells/rows.py`. Chain 1 and the devices of na take the left half of the cell,
chain 2 and those of nc the right half. Each node's write driver, hold device and ring
device sit in one row, and its chain sits in the other row beneath or above them, so the
two chains lie in different rows and the drains of the two chains are at least 2.9 um apart
in x (gb1 at x 3.24 in the upper row, gb2 at 6.125 in the lower). We placed every node's
devices together and made no attempt to interpose protective drains.

In each node's four columns the NMOS run WD, WG, H and the ring device, and the PMOS run the
other way. The write gate of one type and the hold gate of the other then share a column
and a chain net (MN_WGA with MP_HA on gbb1, MN_HA with MP_WGA on gb1), and both columns take
their net in GatPoly from the chain in the other row, with no track in their own row. The
outer columns pair a write driver with a ring device (MN_WDA with MP_A, MN_A with MP_WDA).

| row | left to right (NMOS/PMOS of each gate) |
|---|---|
| lower | VSS, WDA/A, wna/hpa, WGA/HA, na, HA/WGA, hna/wpa, A/WDA, VSS, B/B, nb, break, gb2, G2B/G2B, VSS, G2BB/G2BB, gbb2 |
| upper | Q, Q/Q, VSS, break, gbb1, G1BB/G1BB, VSS, G1B/G1B, gb1, break, nd, D/D, VSS, C/WDC, hnc/wpc, HC/WGC, nc, WGC/HC, wnc/hpc, WDC/C, VSS, DI/DI, dn |

No net has PMOS diffusion in both rows, so there is no P+ bridge. Eleven GatPoly columns
cross the VDD rail, each through an opening of the well tie, and nothing is drawn on Metal2
within the keep-out bands. Eight well tie contacts are left on VDD and twenty on each VSS
rail.

| net | lower row | upper row | x |
|---|---|---|---|
| nb | contact on nb's track | into the gate of MN_Q/MP_Q, no contact | 0.51 |
| nd | into MP_A's gate | contact on nd's track | 1.05 |
| gbb1 | into the gate of MN_WGA/MP_HA | contact on gbb1's track | 1.56 |
| gb1 | into the gate of MN_HA/MP_WGA | into G1BB's gate | 2.34 |
| dn | contact | contact | 4.035 |
| GATE | contact | contact | 4.515 |
| na | contact | contact | 4.995 |
| nc | contact on nc's track | into MP_D's gate | 5.67 |
| gb2 | into G2BB's gate | into the gate of MN_HC/MP_WGC | 7.025 |
| gbb2 | contact on gbb2's track | into the gate of MN_WGC/MP_HC | 7.805 |
| nb | contact on nb's track | into MP_C's gate | 8.315 |

nb crosses twice, because MP_C and MP_Q both take nb in the upper row and a gate fed by a
column is a dead end for the net in that row. Q's gate has no contact at all. Its 0.96 um
NMOS would only allow a contact on track 2, and nb must stay two tracks below dn in the
lower row, where MN_A and MP_WDA share a column.

| pin | row, track | bar x | Via1 centres clear of the cell's Metal2 |
|---|---|---|---|
| Q | upper, 1 | 0.10 to 0.82 | 0.245 to 0.675 |
| GATE | upper, 1 | 2.21 to 2.98 | 2.36 to 2.83 |
| D | upper, 0 | 7.675 to 8.955 | 7.825 to 8.81 |

The ranges were worked out from the drawn GDS with a Metal2 track 0.20 wide, the Metal2
spacing of 0.21 and the Via1 endcap of the bar, not by a router. Each is at least one Metal2
pitch (0.42).

### Width

The first drawing that passed DRC and LVS took 21 sites. nc then crossed in a fourth gap
column in the middle break, and two chain nets had 0.065 of extra space where a column's
contact and a Via1 landing of the same net left a notch on their track. The drawing kept
here takes 20 sites: nc runs into MP_D's gate, the engine fills such notches, and Q's gate,
which has no contact, stands at the least pitch from its slot.

The upper row sets the width (9.47 um drawn of 9.60). From the left it holds Q, the
columns of nd and gbb1 under MP_A and MP_HA, chain 1 under the devices of na, the break,
D, the devices of nc and DI. The break starts where B's nb slot ends in the lower row, and
it holds three gap columns (dn, GATE, na) at 0.48, because dn and GATE share a track in the
lower row and GATE and na in the upper. D then stands 0.845 left of MN_C, so that nc's
contact on lower track 1 clears gb2's landing on the same track. The lower row ends at the
column of nb at 8.315.

### Wiring capacitance

From signoff's pex (`signoff run signoff/hardcells.toml --only drc,lvs,pex,lef,abutment,original
-j 2`, 2026-12-20, 20-site cell), the wiring capacitance of each net summed over all its
coupling capacitors, and the part of it that couples to other signal nets:

| net | wiring (fF) | to signal nets (fF) |
|---|---|---|
| na | 2.49 | 1.62 |
| nb | 3.19 | 1.62 |
| nc | 2.46 | 1.67 |
| nd | 2.19 | 1.27 |
| gb1 | 1.41 | 0.79 |
| gbb1 | 1.09 | 0.48 |
| gb2 | 1.55 | 0.92 |
| gbb2 | 1.07 | 0.46 |
| dn | 3.65 | 2.41 |
| GATE | 2.69 | 2.01 |

nb runs along the whole lower row on track 0, from Q's column to MP_C's, and carries the
most of the ring nodes. The extraction is capacitance only, so the resistance of the poly
columns is not simulated.

## Layout of the unclocked form

`hardcells/cells/hc_latch_dice_1_alt.py` draws hc_latch_dice_1_alt on the same row engine
and under the same rules as the library cell. It is 27 sites wide, 12.96 by 7.56 um
(97.98 um²), and it was placed wide, with no attempt at the least width. It is not in the
library, so the build, signoff's configuration and the Makefile do not list it.

Each PMOS write device (1.68 um) is drawn as two fingers of 0.84 um with the schematic's
instance name on both. signoff's LVS merges parallel devices before it compares sizes, so
the two fingers match the one schematic device. The node's own row holds its NMOS write
devices (0.90 um, one finger), its ring devices and the first finger of each PMOS write
device. The other row holds the second fingers at the same x, with no NMOS under them.
dn and the chain net then cross the VDD rail in GatPoly from the gate of one finger to
that of the other. The inner node of the PMOS stack (wpa, wpc) has no contact and crosses
the rail as a P+ bridge, which the row engine now allows for a bridged net with no track in
its row.

| row | left to right (NMOS/PMOS of each gate) |
|---|---|
| lower | break, VSS, WDA/WDA, wna/wpa, WGA/WGA, na, A/A, VSS, B/B, nb, break, VSS, Q/Q, Q, break, nc (PMOS only), -/WGC, wpc, -/WDC, VDD, break, gb2, G2B/G2B, VSS, G2BB/G2BB, gbb2 |
| upper | gbb1, G1BB/G1BB, VSS, G1B/G1B, gb1, break, VDD (PMOS only), -/WDA, wpa, -/WGA, na, break, nd, D/D, VSS, C/C, nc, WGC/WGC, wnc/wpc, WDC/WDC, VSS, break, VSS, DI/DI, dn |

Chain 1 is placed at the upper left and chain 2 at the lower right, so the drains of gb1
(x 1.545) and gb2 (x 9.645) are 8.1 um apart in x. Every node's devices are placed
together, with B beside the devices of na and D beside those of nc.

| net | lower row | upper row | x |
|---|---|---|---|
| GATE | contact | contact | 1.84 |
| gbb1 | contact | contact | 2.31 |
| dn | into MN_WDA/MP_WDA | into MP_WDA, contact | 2.855 |
| gb1 | into MP_WGA (MN_WGA takes gbb1 on its track) | into MP_WGA, contact | 3.635 |
| nd | into MP_A | contact | 4.415 |
| na | contact | contact | 5.61 |
| nc | contact | contact | 6.01 |
| nb | contact | into MP_C | 7.25 |
| gb2 | into MP_WGC, contact | into MP_WGC (MN_WGC takes gbb2 on its track) | 8.10 |
| dn | into MP_WDC | into MN_WDC/MP_WDC, contact | 8.88 |
| gbb2 | contact | contact | 11.40 |

wpa (x 3.17 to 3.32) and wpc (8.415 to 8.565) cross as bridges. Nothing is drawn on Metal2
or above in the keep-out bands, in the GDS or in a LEF written from it. The pins are Q on
lower track 3 (x 6.30 to 7.30), and GATE (0.60 to 1.95) and D (11.30 to 12.50) on upper
track 1. The pin bars were not tried by a router. A second `signoff run` of the scratch
configuration with `--only lef,abutment,original -j 2` (2026-12-20) passed, with the LEF
written from the drawn GDS and the abutment tried with the cell itself and hc_tap_dh only.

## Planted fault

`tests/faults/dice_interlock_cut.patch` is a deliberate test bug for the fault
dice_interlock_cut. It moves the gate of MP_B from na to nc in the schematic, in the
generator (B's column becomes one gate on nc) and in the LEF, so that nc drives both
devices of nb and the ring no longer restores a struck nc. On a copy of the project with
the patch applied, `signoff run signoff/hardcells.toml --only drc,lvs -j 2` passed on
every cell after the views were rebuilt (2026-12-20).

Two scratch runs on 2026-12-20 (neither script was committed) checked it on the schematic
at tt_1p20V_27C. With `write.sp`, the patched latch writes and holds, with a shortest GATE
pulse of 97.3 ps against 84.3 ps for the kept schematic. With the ladder of
`hardcells.seu` at 10, 20, 40, 80, 150 and 200 fC on the sensitive drains of na to nd in
both held states, the kept schematic did not upset, and the patched one upset on nc (NMOS
drain with 1 stored from 40 fC, PMOS drain with 0 stored at 40 and 80 fC but not above),
on nb (NMOS drain, 0 stored, 80 and 150 fC) and on nd (PMOS drain, 1 stored, 150 and
200 fC).

## After extraction

`signoff run` on 2026-12-20 (8 cores) judged the drawn latch with its Liberty, Verilog and
datasheet (`doc/datasheets/hc_latch_dice_1.md`). The Liberty describes the cell as a latch
group (enable GATE, data_in D), which OpenSTA and signoff's liberty check read, at both CI
corners from our own characterisation (`python -m hardcells.characterise`). The soft-error
benches ran on the extracted cell at both CI corners:

| bench | figure | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|---|
| ladder_hc_latch_dice_1 | upsets (row dice_single_node, max 0) | 0 | 0 |
| ladder_hc_latch_dice_1 | strikes, targets | 504, 56 | 504, 56 |
| ladder_hc_latch_dice_1 | ngspice runs, wall time | 510, 58.8 s | 548, 82.8 s |
| ladder_hc_latch_dice_1 | worst injected charge against nominal | 0.27 % | 0.34 % |
| seu_hc_latch_dice_1 | least single critical charge | > 200 fC | > 200 fC |
| seu_hc_latch_dice_1 | least pair critical charge | 12.5 fC | 8.0 fC |

The ladder struck the 18 nets other than the supplies and inputs (the four gate-chain nets
and the inner nodes of the write and hold stacks included), each on every drain type it has,
in both held states, nine rungs each, on 8 workers. No single
strike up to 200 fC upset the latch. The pair figure is the least over every pair of the
benches' pair list, which covers the holding ring only (pending row review:chain_pairs). It
lies below that of hc_dff_basic_1 in the same run (0.90 times at tt and 0.89 at ss), so a
pair strike on two ring nodes upsets this latch with less charge than the least pair of the
unhardened flip-flop.

The fault dice_interlock_cut (section Planted fault) runs in `signoff run`. In the same run
the patched copy failed dice_single_node with 39 upsets at tt_1p20V_27C and 52 at
ss_1p08V_125C, so the row catches it.

## Not done yet

- The comparison after extraction (section Comparison) was made with a study layout of
  the unclocked form that was placed wide and not made compact. Its write margin after
  extraction was not found, because the write runs scale the schematic's write devices by
  name.
- The schematic-level critical charges above were found at ss_1p08V_125C only. Every
  strike, there and in the signoff benches, was made in the held states. No strike was made
  while the latch is transparent.
- The chain pairs were struck by this driver, not by the benches that signoff runs.
- The gate chains keep the flip-flop's clock inverter sizes, although each chain here drives
  at most 2.9 um of gate. A scratch run of `timing.sp` on 2026-12-20 with all four chain
  inverters at 0.30/0.70 um (not committed) gave 1.943 uW at tt and 1.563 uW at ss, GATE to
  Q of 225.8 / 240.1 ps at tt, and the same D to Q within 3 ps. Its critical charge was not
  found.
- Against the kit's sg13g2_dlhq_1 the kept form takes 1.5 times the power and 1.23 times
  the D to Q delay (rise and fall added) at tt.
- sf and fs were run at 1.20 V and 27 C only, and local mismatch was not simulated.
