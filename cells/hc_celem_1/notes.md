# hc_celem_1

A two-input C-element with a weak keeper, after Fig. 1 of Lee et al., "Design Framework
for Soft-Error-Resilient Sequential Cells" (C-element with optional keeper). Y goes to the
value of A and B when they agree and holds while they differ. The cell has 10 transistors
and is 7 sites wide, 3.36 by 7.56 um (25.40 um²).

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | 1 | Y held |
| 1 | 0 | Y held |

| port | direction |
|---|---|
| A, B | input |
| Y | output |
| VDD, VSS | supply |

## Circuit

The paper's C-element drives one node from a series PMOS pair and a series NMOS pair, with
a keeper on that node. Here that node is yb. Both pairs are gated by A and B, so yb falls
when both inputs are high, rises when both are low and floats otherwise. The keeper holds yb
while it floats, and an output inverter gives Y the sense of the inputs.

The keeper is a loop of two inverters on yb: a storage inverter (KF) from yb to k and a
long-channel inverter (KB) from k back to yb. We kept Y out of the loop. With the keeper fed
from Y, as an 8-transistor cell would have it, the keeper would see whatever the output
wire and its load do, and the output inverter would fight the keeper on every flip. Y
would also be a state node, so a strike or a coupled glitch on the routed Y wire could
flip the cell for good. Here a disturbance on Y passes off without changing the stored
value. The two extra devices cost no width, because the long keeper gate sets the width
of its row either way (see Layout).

| stage | devices | NMOS / PMOS W (um) | L (um) |
|---|---|---|---|
| stack | MN_A, MN_B in series from yb to VSS, MP_A, MP_B from yb to VDD (A nearer yb) | 0.30 / 0.70 | 0.13 |
| keeper, storage inverter | MN_KF, MP_KF (yb to k) | 0.30 / 0.70 | 0.13 |
| keeper, weak inverter | MN_KB, MP_KB (k to yb) | 0.30 / 0.70 | 1.80 |
| output | MN_Y, MP_Y (yb to Y) | 0.74 / 1.12 | 0.13 |

The stack and the storage inverter keep the library's storage sizes, and the output stage
has the sizes of the kit's sg13g2_inv_1. The keeper is weakened by length alone, because
0.30 um is the least width that the row engine contacts.

## Keeper margin

The margin is the current of the stack over that of the keeper, with yb held at the
switching threshold of KF and k held at its level before the flip, so that the keeper
never lets go. For the fall the NMOS stack (A and B high) fights the PMOS keeper, and
for the rise the PMOS stack (A and B low) fights the NMOS keeper. Each keeper current is
taken with A and B apart, where both stacks are off. Every margin must be at least 1.5.
The same run drives the cell through A up, B up, A down and B down with 50 ps edges and
11.47 fF on Y, and Y must follow B on both edges and hold in between.

`make keeper` runs `cells/hc_celem_1/keeper.sp` on the schematic at each corner and fails
when a margin is under its bound, a level is off or a result is missing. The figures
below are from its run of 2026-12-19 (`python -m hardcells.keeper`), delays from B at
50 % to Y at 50 %.

| corner | threshold (V) | fall margin | rise margin | B to Y rise (ps) | B to Y fall (ps) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.627 | 4.80 | 2.77 | 254.3 | 236.4 |
| ss_1p08V_125C | 0.568 | 4.40 | 3.29 | 422.9 | 347.1 |
| ff_1p32V_m40C | 0.690 | 4.99 | 2.73 | 172.4 | 154.5 |
| sf_1p08V_125C | 0.608 | 4.32 | 4.25 | 359.8 | 245.8 |
| sf_1p08V_m40C | 0.594 | 3.15 | 2.49 | 390.1 | 301.5 |
| fs_1p08V_125C | 0.537 | 5.57 | 3.19 | 313.3 | 291.1 |
| fs_1p08V_m40C | 0.528 | 4.29 | 1.71 | 317.4 | 425.2 |

The least margin is 1.71, for the rise at fs and -40 C, where the NMOS keeper is strong
and the PMOS stack is weak. sf and fs were run at 1.08 V only.

Scratch runs on 2026-12-19 of the same fight on separate devices (deck not committed)
set the keeper length. With the stack at 0.30/0.70, the least rise margin over the corners
above was 0.49 at L = 0.13 um, 0.66 at 0.5, 1.05 at 1.0, 1.46 at 1.5, 1.54 at 1.6 and 1.71
at 1.8. A 1.12 um PMOS stack with a 1.0 um keeper gave a least rise margin of 1.68 in
the same runs, and by the placement rules it would fit in 6 sites. It was not drawn,
because the stack would leave the storage sizes.

The deck was also run once outside `make keeper` on the netlist that `signoff` extracted, at tt_1p20V_27C
and ss_1p08V_125C. The margins were the same to the second decimal, and the delays were
267.6 and 244.7 ps at tt and 452.4 and 366.1 ps at ss (rise and fall).

## Layout

Placement and wiring are data in `hardcells/cells/hc_celem_1.py`, drawn by the row engine
in `hardcells/rows.py`. The lower row holds the stack and the output inverter, sharing one
diffusion. The upper row holds the keeper's two inverters, and the long gate of the weak
one sets the cell's width: the upper row needs 3.335 um of the 3.36.

| row | left to right |
|---|---|
| lower | Y, Y inverter, VSS, B, bare stack node, A, yb |
| upper | k, KF, VSS, KB (L = 1.80), yb |

The inner nodes of the stack (nstack, pstack) are bare diffusion with no contact. A and B
stand 0.255 from the node's centre, the distance that a contact there would need (Cnt.f),
which leaves 0.21 between their gate pads.

Only yb lives in both rows, and it crosses the VDD rail as a gate. The output inverter
(MN_Y, MP_Y) below and the keeper's storage inverter (MN_KF, MP_KF) above stand at the same
x, so their gate runs straight from one row to the other through an opening of the well
tie. k stays in the upper row. The cell draws no Metal2 and no Via1, so it meets the rail
keep-out of the row template with nothing to spare.

| net | how | x | well tie opened |
|---|---|---|---|
| yb | GatPoly, the shared gate of the Y inverter and KF | 0.645 | 0.51 to 0.78 |

The opening takes the well tie contact at x = 0.72, and six well tie contacts remain
(x = 0.24 and 1.20 to 3.12).

| pin | row, track | bar x | Via1 centres clear of the cell's Metal2 |
|---|---|---|---|
| Y | lower, 0 | 0.10 to 0.81 | 0.245 to 0.665 |
| A | lower, 0 | 1.085 to 1.795 | 1.23 to 1.65 |
| B | lower, 1 | 0.60 to 1.31 | 0.745 to 1.165 |

With no Metal2 in the cell, each range is the bar less a Via1 with its endcap enclosure at
each end, and each spans one Metal2 pitch (0.42). The ranges were worked out from the drawn
coordinates, not by a router.

`signoff run signoff/hardcells.toml --only drc,lvs,pex,lef,abutment,original -j 2` passed
the redrawn cell on 2026-12-20 (branch railkeepout): no DRC violation in the kit's deck,
10 devices and 5 ports matched by LVS, and 4.41 fF of extracted wiring, against 4.72 fF
for the drawing that crossed in Metal2.

## Liberty and Verilog

The Liberty states the cell as a `statetable` on one node, IQ, with Y's function "IQ":

    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }

A latch group would need an enable made from the data pins themselves (A equal to B),
which the tools then treat as a clock of the cell. The statetable says what the cell does
and no more. Before the cell was drawn, a scratch `signoff run` of kind models on a
scratch C-element netlist with this Liberty and the Verilog that
`python -m hardcells.views.verilog` writes from it passed liberty (OpenSTA with no
complaint, Yosys), logic (19 steps agree for Liberty and Verilog) and arcs, so the form
needs no pending row. The full runs of `make check` pass the same checks on the drawn cell.

Yosys in the block flow is another matter. OpenROAD-flow-scripts reads every Liberty a
second time as whiteboxes, and there yosys stops with "Can't resolve wire name IQ in
hc_celem_1". The block therefore gives yosys a copy without the statetable and without
Y's function (`hardcells/views/synthesis.py`), so that it sees the cell as a black box,
while OpenROAD times the block with the committed Liberty. The arcs are combinational and positive-unate from A and from B to
Y, each table measured with the other input already at the new level. Input energy is
measured with the output standing, in the states !B&!Y and B&Y for A and likewise for B,
and leakage in the six states that the cell can hold. The Verilog model holds IQ in a
`casez` on {A, B} that only the agreeing rows change.

## Weaknesses left

- The keeper is weak on purpose, so yb is held by a 0.30/1.80 NMOS or a 0.70/1.80 PMOS
  while A and B differ. Its critical charge has not been measured.
- The fall margin (3.15 at least) is about twice the rise margin, so the PMOS keeper is
  weaker than the flip needs. A wider PMOS keeper would hold a high yb harder; it was not
  tried.
- The delay from B to Y is 254 ps (rise) and 236 ps (fall) at tt in the schematic, slow
  for a gate of this size, because the storage-size stack drives the output inverter and
  the keeper through one node against the keeper.
- The long k gate runs across the whole upper channel in poly, under the yb track. The
  extracted netlist couples k to yb by 0.67 fF; the share of the poly in it was not
  separated.
- yb crosses the rail as 0.96 um of 0.13 um GatPoly between the two PMOS gates, about 7
  squares or 50 ohm at the 7.0 ohm per square of the kit's salicided poly resistor model
  (rsil). The extraction is capacitance only, so this is not simulated; it is a hand
  estimate, not a run.
- Local mismatch was not simulated, and sf and fs were not run at 1.32 V.
- Only OpenSTA, Yosys (as signoff reads it) and signoff have read the statetable form.
  Yosys's whitebox read in the block flow refuses it, which the synthesis copy works
  around.
- Whether hc_celem_1 has the pSD.c problem of hc_dff_basic_1 beside an empty gap (see its
  notes) was not checked.
