# hc_dff_basic_1

The reference flip-flop of the study: a positive-edge D flip-flop with transmission-gate
master and slave latches, 24 transistors, one clock pin and two internal clock
inverters, after the BASIC cell of Lee et al., "Design Framework for Soft-Error-Resilient
Sequential Cells", Section IV. It is 13 sites wide, 6.24 by 7.56 um (47.17 um²), against
52.62 um² for the kit's sg13g2_dfrbp_1, which also has a reset and Q_N. The plan allows 11
sites, and the cell held them until the rail keep-out moved every rail crossing below
Metal2 (section Layout).

## Circuit

| stage | devices | NMOS / PMOS width (um) |
|---|---|---|
| clock phases | MN_CKB/MP_CKB (CLK to ckb), MN_CKBB/MP_CKBB (ckb to ckbb) | 0.74 / 1.12 |
| input inverter | MN_DI/MP_DI (D to dn) | 0.30 / 0.70 |
| master | TG1 (dn to m, open while CLK is low), MN_MF/MP_MF (mb to mf), TG2 (mf to m, open while CLK is high) | 0.30 / 0.70 |
| master inverter | MN_M/MP_M (m to mb) | 0.50 / 0.70 |
| slave | TG3 (mb to s, open while CLK is high), MN_SF/MP_SF (sb to sf), TG4 (sf to s, open while CLK is low) | 0.30 / 0.70 |
| slave inverter | MN_S/MP_S (s to sb) | 0.74 / 1.12 |
| output | MN_Q/MP_Q (sb to Q) | 0.96 / 1.24 |

Every device has L = 0.13 um. The storage devices and the transmission gates keep the
0.30/0.70 um of the specification, with one exception below. Four stages were widened for
the clock-to-Q row:

- The clock inverters have the sizes of the kit's own clock inverters in sg13g2_dfrbp_1.
  Each drives four transmission-gate gates and, for CKB, the second inverter. Wider
  clock inverters (CKBB at 0.96/1.24, CKB with a 1.24 PMOS) gained nothing measurable
  and cost power.
- The slave inverter drives the output inverter, the feedback inverter and the longest
  data wire of the cell (sb), and it sits on the clock-to-Q path of both edges. At
  0.50/1.00 the ratio was 0.02 worse.
- The output inverter drives four sg13g2_inv_1 and is the widest single finger of the
  bands. It gained 0.016 at tt and 0.015 at ss over 0.74/1.12.
- The master inverter's NMOS (MN_M) pulls s down through TG3 when CLK rises with mb
  falling, which is the slower of the two edges. At 0.50 um the falling clock-to-Q went
  from 241.0 to 226.5 ps at tt and from 392.1 to 365.5 ps at ss, and the row was met.
  MN_M is a storage device of the master latch, so the master holds mb low more
  strongly than at 0.30 um. This makes the study's reference harder to upset at mb, so
  the hardened cells are compared with a slightly stronger BASIC, not a weaker one.
  Widening the NMOS of TG3 as well did not fit: its gate contact came too near the
  diffusion (Cnt.e, Gat.d) in the upper row.

Every DICE-type flip-flop reuses the clock inverter and output sizes.

## Layout

Placement and wiring are data in `hardcells/cells/hc_dff_basic_1.py`, drawn by the row
engine in `hardcells/rows.py`. Each row holds the transmission gates of one clock phase,
so that its channel carries ckb and ckbb on fixed tracks with the NMOS clock nearer the
NMOS band: TG1 and TG4 below (NMOS on ckb), TG2 and TG3 above (NMOS on ckbb). Both rows
run m, a transmission gate, two inverters sharing VSS, a transmission gate and s in one
shared diffusion, so m and s stand at the same x in both rows. A diffusion break then
separates the slave's inverter and the output (below) and the clock inverters (above).

| row | left to right |
|---|---|
| lower | m, TG1, dn, DI, VSS, SF, sf, TG4, s, break, sb, S, VSS, Q, Q |
| upper | m, TG2, mf, MF, VSS, M, mb, TG3, s, break, ckbb, CKBB, VSS, CKB, ckb |

Four nets cross the VDD rail, all below Metal2 (Row template, sections Rail keep-out and
P+ bridges):

| net | how | x |
|---|---|---|
| m | P+ bridge between the PMOS diffusions of the two m slots | 0.53 to 0.68 |
| s | P+ bridge between the PMOS diffusions of the two s slots | 3.305 to 3.455 |
| ckb | GatPoly through both breaks, to a contact on its track in each row | 3.695 |
| ckbb | GatPoly through both breaks, beside ckb | 4.095 |

The cell is 13 sites wide, two more than the plan allows, and the pending list holds the
miss. A bridge must stand 0.53 from a side, so m moved in by 0.275, and the two poly
columns widen each break from 0.51 to 1.17. The slot after each break stands at 4.55,
where the contact of ckbb on track 3 clears the 1.12 um PMOS of S (Gat.d, Cnt.e) and the
landings on the upper ckbb track are no notch apart (M1.b). The bridges are drawn at the
least width of 0.15, because each adds P+ junction to a storage node. With the s bridge
0.30 wide the ratio at ss_1p08V_125C came out 1.2025 in a scratch run, and 1.195 at 0.15.

Metal2 joins the contacts of a slot where another net's track lies between them (dn, sf,
mf, and one contact each of sb, s, mb and ckbb). It stays inside the rows, clear of every
rail's keep-out band, and is an obstruction in the LEF.

| pin | row, track | bar x | Via1 centres clear of the cell's Metal2 |
|---|---|---|---|
| D | lower, 1 | 1.535 to 2.335 | 1.72 to 2.19 |
| Q | lower, 1 | 5.27 to 5.98 | 5.415 to 5.835 |
| CLK | upper, 1 | 4.415 to 5.58 | 4.96 to 5.435 |

Each range is at least one Metal2 pitch (0.42), so a Via1 lands on a Metal2 track
wherever the cell is placed. The ranges were worked out from the drawn coordinates, the
Metal2 spacing of 0.21 and the Via1 endcap of the pin bar, not by a router.

### How the 13 sites were reached

Scratch searches on 2026-12-20 (not committed) looked for an ordering with every crossing
below Metal2:

- GatPoly alone (columns through breaks, at the cell sides and into a PMOS gate of the
  net in the other row), over both chain orders of each row with the rows' device sets
  as drawn, with a track model that keeps split gates two tracks apart and gate contacts
  off wide devices: none in 12 or 13 sites.
- P+ bridges beside GatPoly, with the rows split by clock phase and every other device
  free to take either row: none in 11 sites. A run for 12 sites was stopped after 37
  minutes without a result, so 12 sites is neither found nor ruled out.
- The ordering above, with m and s bridged and both clocks through the breaks, drew in 13
  sites and passed signoff's drc, lvs and abutment in a scratch run.

## Clock-to-Q and power

From `signoff run` on 2026-12-20 on the 13-site cell (8 cores), bench clock_to_q, both
cells extracted, 40 MHz, D toggling every cycle, four sg13g2_inv_1 on Q:

| corner | ours rise / fall (ps) | kit rise / fall (ps) | clock_to_q_ratio | ours / kit power (uW) | power_ratio |
|---|---|---|---|---|---|
| tt_1p20V_27C | 215.5 / 224.7 | 189.9 / 185.8 | 1.171 | 2.460 / 2.510 | 0.980 |
| ss_1p08V_125C | 340.8 / 362.7 | 294.3 / 294.4 | 1.195 | 1.996 / 2.025 | 0.985 |

Before the redraw, `make check` on 2026-12-19 gave the 11-site cell 212.7 / 226.5 ps at tt
and 336.0 / 365.5 ps at ss (ratios 1.169 and 1.192) and power ratios of 0.973 and 0.977.
clock_to_q_ratio still meets its bound of 1.2 at both corners, with 0.4 % to spare at ss.
The hand check of the same run found 2.043 uW against the simulated 2.460 uW at tt (ratio
0.830, band 0.7 to 1.4).

The runs below were scratch runs on 2026-12-19: the same deck on each variant's netlist
from `signoff extract`, with the kit cells extracted the same way. The variant scripts
were not committed. Each row changes the row above it unless it says otherwise.

| variant | tt ratio | ss ratio | tt power ratio |
|---|---|---|---|
| the 15-site cell before this change | 1.650 | 1.726 | 0.989 |
| 11 sites, every net across the rail in Metal2 | 1.232 | 1.261 | 1.009 |
| ckb through poly, freeing Metal2 beside m | 1.247 | 1.279 | 0.975 |
| tracks 0.16 wide between landings | 1.224 | 1.253 | 0.957 |
| output inverter 0.96/1.24 (kept) | 1.208 | 1.238 | 0.966 |
| as kept, CKBB 0.96/1.24 | 1.212 | 1.244 | 0.985 |
| as kept, CKB PMOS 1.24 | 1.208 | 1.240 | 0.969 |
| as kept, S PMOS 1.24 | 1.207 | 1.236 | 0.969 |
| as kept, S 0.96/1.24 and Q 0.74/1.12 | 1.216 | 1.244 | 0.968 |
| as kept, S 0.96/1.24 and Q 0.74/1.24 | 1.212 | 1.240 | 0.971 |
| as kept, MN_M 0.50 (kept) | 1.169 | 1.192 | 0.973 |
| as kept, MN_TG3 0.50 | no layout: Cnt.e and Gat.d at the gate contact of ckbb | | |

Moving ckb to poly cost delay at first although it took 0.9 fF off ckb, because the
poly column sits beside the s column and s gained coupling. The power row, though, came
back under 1.0 there, and the narrow tracks won the delay back.

A scratch probe of internal nodes at ss showed where the remaining time goes. It ran at
ngspice's default tolerance, so its times are about 10% long, and only the comparison
with the kit cell in the same run is used here. The master's
output reaches s through TG3 and M, both 0.30/0.70, and s falls 85 ps after ckbb rises,
where the kit's slave node falls 52 ps after its second clock phase through 0.74/1.00
devices. The slave inverter then needs 112 ps to raise sb against the kit's 67 ps,
because sb also drives the feedback inverter and crosses the cell. The clock phases
arrive 6 to 10 ps later than the kit's.

## Weaknesses left

- The cell is 13 sites, two more than the plan allows, and the pending list holds the
  miss. A 12-site ordering with bridges was neither found nor ruled out.
- clock_to_q_ratio is met with 0.4 % to spare at ss_1p08V_125C. MN_M is wider than the
  storage sizes that the study compares, so BASIC's master holds mb low more strongly
  than a 0.30 um device would.
- The bridges add P+ junction to m and s, which are storage nodes. The extracted netlist
  gives each PMOS on s a drain area of about 0.40 um² with the bridge, against 0.33 um²
  before, so s carries more junction capacitance and its critical charge is not lowered
  by it. A future geometry study will see one P+ drain of m and of s that spans both rows.
- The wiring of the critical nets is still about twice the kit's: ckb 3.7 fF, ckbb
  3.2 fF, s 2.1 fF and sb 2.1 fF of extracted wiring against 1.9, 2.2, 1.8 and 1.0 fF on
  the kit's clkneg, clkpos, net5 and net1.
- The extraction is capacitance only, so the resistance of the two poly columns (about
  4.7 um and 4.3 um of 0.13 um GatPoly, about 36 and 33 squares) is not simulated. At the
  7.0 ohm per square that the kit's model of a salicided poly resistor (rsil) gives, that
  is about 250 ohm each, and with about 2 fF of clock load in the far row each adds about
  0.5 ps. This is a hand estimate, not a run.
- The Metal2 inside the cell takes Metal2 tracks from the router above it.
