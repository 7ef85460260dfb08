# hc_dff_basic_1

The reference flip-flop of the study: a positive-edge D flip-flop with transmission-gate
master and slave latches, 24 transistors, one clock pin and two internal clock
inverters, after the BASIC cell of Lee et al., "Design Framework for Soft-Error-Resilient
Sequential Cells", Section IV.

## Circuit

| stage | devices | NMOS / PMOS width (um) |
|---|---|---|
| clock phases | MN_CKB/MP_CKB (CLK to ckb), MN_CKBB/MP_CKBB (ckb to ckbb) | 0.30 / 0.70 |
| input inverter | MN_DI/MP_DI (D to dn) | 0.30 / 0.70 |
| master | TG1 (dn to m, open while CLK is low), MN_M/MP_M (m to mb), MN_MF/MP_MF (mb to mf), TG2 (mf to m, open while CLK is high) | 0.30 / 0.70 |
| slave | TG3 (mb to s, open while CLK is high), MN_S/MP_S (s to sb), MN_SF/MP_SF (sb to sf), TG4 (sf to s, open while CLK is low) | 0.30 / 0.70 |
| output | MN_Q/MP_Q (sb to Q) | 0.74 / 1.12 |

Every device has L = 0.13 um. Storage devices use the plan's 0.30/0.70 um, and the
input and clock inverters the same minimum sizes. The output inverter has the sizes of
the kit's sg13g2_inv_1, to drive four minimum inverters.

## Layout

Placement and wiring are data in `hardcells/cells/hc_dff_basic_1.py`, drawn by the row
engine in `hardcells/rows.py`. The two rows are split by clock phase, not by latch.
The lower row holds TG1 and TG4, whose NMOS are on ckb and PMOS on ckbb. The upper row
holds TG2 and TG3 with the opposite phases. This split is what lets each row's channel
carry its two clocks on fixed tracks, with every transmission-gate gate stub reaching
its clock without a crossing.

| row | left to right |
|---|---|
| lower | DI, TG1, SF, TG4, S, Q |
| upper | CKB, CKBB, TG2, MF, M, TG3 |

Four nets change rows through Metal2: m, s, ckb and ckbb. The clock risers stand at
x = 3.245 and 3.655, where the upper row has no Metal2 of its own. Further Metal2 joins
the two contacts of a slot wherever another net's track runs between them (dn at the
input, sf, mf, mb, and parts of m, s and sb). All Metal2 is an obstruction in the LEF.

Pins are Metal1 bars on channel tracks that contain a Metal1 track line of the block:
D and Q in the lower row, CLK in the upper row, each 0.71 long as the template asks.

The cell is 15 sites wide, 7.20 by 7.56 um (54.4 um²). The sg13g2_dfrbp_1 of the kit,
which has a reset, is 13.92 by 3.78 um (52.6 um²).

## Weaknesses left

- The upper row ends at x = 5.16, so about 2 um of it is empty; the lower row sets the
  width, mostly through the corridor for the two clock risers.
- The Metal2 inside the cell takes vertical Metal2 tracks from the router above it.
  Whether the pins stay reachable in a routed block is shown only by the block.
- The diffusions of dn, sf and s are longer than the contact rules need, to line up
  the risers of both rows and to clear the D pin, which adds some junction capacitance
  on those nets.
