Design review
=============

The plan was reviewed before any design work from three angles: ordinary operation,
limits and errors, and budgets. A second review read the plan and the specification
again later. This table keeps every finding with the test or run that covers it. Where
that test or run does not exist yet, the row says so, and the part it needs stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - Read from OpenROAD's source, the platform's Metal1 followpins on hc_dh rows
       would put VDD at y = 7.56, where our cells have VSS.
     - serious as read
     - None to the power grid: a trial floorplan with the installed openroad drew VSS
       at 30.24 + 7.56 k and VDD at 34.02 + 7.56 k, with every double-height cell on a
       VSS, VDD, VSS pair.
     - ``tests/test_block.py`` reads every Metal1 rail of the routed block back and holds
       it to the template, and a copy with two rails swapped fails. ``signoff`` routed
       passes DRC and LVS on the block of ``make block`` of 2026-12-19.
   * - 2
     - The 2-core CI budget came to 91 minutes against 60; the study ran twice and
       censored targets paid a full sweep.
     - serious
     - The study runs once, inside ``signoff run``; both benches strike at the top
       charge first; stages are budgeted as run counts times measured seconds.
     - Partly: every ``make`` stage prints its wall time and ``.ci/run`` the core
       count. The study's run counts are not built yet.
   * - 3
     - Template bands broke Act.b, pSD.c, pSD.i and pSD.j.
     - serious
     - Channel bands 0.48 to 1.44 (NMOS) and 2.06 to 3.30 (PMOS), diffusion 0.36 to
       1.44 and 2.06 to 3.42, mirrored above; wider devices are folded.
     - ``signoff`` drc on hc_tap_dh, hc_fill_dh and hc_dff_basic_1, and
       ``tests/test_template.py``, which moves each rule value and checks its edge.
   * - 4
     - A PMOS sensitive pair stacked across the VDD rail cannot have an NMOS between.
     - serious
     - PMOS pairs side by side in one band with an NMOS island in a break of the well;
       NMOS pairs in the two outer bands.
     - Not built yet: hc_dff_leap_1 and the interposition figure.
   * - 5
     - On a C-only extracted netlist, equal opposite charges on one node cancel, so
       the protective pair could never upset.
     - serious
     - The PMOS drain of a protective pair collects a stated share (0.5) of the NMOS
       drain's charge; track strikes add every drain found between a pair.
     - Not built yet: the critical-charge benches and track strikes.
   * - 6
     - Listing unbuilt cells kept ``signoff`` from ever passing, and ``hc_sdff_*`` was
       no full cell name.
     - serious
     - The configuration lists built cells only; every unbuilt cell, row, fault, block
       and sweep corner is a row of the project's own in ``signoff/pending``.
     - ``signoff run`` on this configuration: SIGNOFF OPEN with only liberty, arcs and
       routed open, each on the list.
   * - 7
     - A single-row gap needs the kit's fill, and an NWell without side overhang left
       0.24 um to a kit cell's well.
     - serious
     - Single-row gaps take sg13g2_fill_1 and sg13g2_fill_2; our NWell runs from
       -0.24 to the width plus 0.24.
     - ``signoff`` abutment among our own cells passes, and ``signoff`` routed DRC of the
       block of ``make block`` of 2026-12-19, where our cells sit beside kit cells and
       their fill, passes.
   * - 8
     - The sweep reported its first upsetting charge and the bisection its last safe
       one, so they disagreed for about 1 % of targets.
     - moderate
     - Both report the first upsetting charge; the bisection takes 10 steps.
     - The spec row ``bench_agreement`` on hc_dff_basic_1 and hc_celem_1 at both CI
       corners (worst 0.99 steps in the ``make check`` run of 2026-12-20), and
       ``tests/test_seu_summary.py`` with targets just under and just over one step.
   * - 9
     - A C times V hand check against the 50/164 ps strike is off by 1.7 to 7 times.
     - moderate
     - A 1 ps strike on one inverter node against a hand figure from the extracted
       capacitance, and each deck's injected-charge integral. The hand figure became
       C times VDD, not C times the switching threshold: in the first run the 1 ps
       strike on s of hc_dff_basic_1 needed 1.83 times C times VM at both CI corners,
       because the struck node must pass the node that it drives, which stands at the
       other rail, and a band around 1.83 could not exclude a factor of 2.
     - ``python -m hardcells.seu.handcheck`` in ``make handcheck``: 7.62 fC against
       C times VDD of 8.25 fC at tt (ratio 0.92, band 0.7 to 1.3), and
       ``tests/test_seu_handcheck.py``. The spec row ``charge_integral`` (worst
       0.36 %). The strike's time constants are not checked by the hand figure:
       0.5/2 ps and 2.5/10 ps strikes also fell inside the band.
   * - 10
     - The power hand calculation counted data nets at the clock rate.
     - moderate
     - Activity one half on data nets and one on clock nets.
     - ``python -m hardcells.characterise.power`` in ``make handcheck`` and
       ``tests/test_power.py``.
   * - 11
     - Sweep-corner figures in committed views cannot equal CI rebuilds.
     - moderate
     - Committed views carry CI-corner figures only; sweep figures go to
       ``doc/sweep.md``.
     - ``signoff`` rebuilt, now over the LEF files; Liberty is not built yet.
   * - 12
     - With "every storage node keeps its value", one flipped copy of SCDMR counted as
       an upset.
     - moderate
     - An upset is a wrong Q once the strike has settled; a flipped copy behind a good
       Q is a latent flip, counted apart.
     - The benches count latent flips apart (``latent`` in each bench output; none in
       the cells built so far). Not built yet: hc_dff_scdmr_1, the cell that needs it.
   * - 13
     - The 125 C column from ss_1p08V_125C mixes a supply drop into a temperature
       effect.
     - moderate
     - Temperature columns come from tt at 1.20 V in ``make sweep``.
     - Not built yet: the sweep and the table in ``doc/study.md``.

Second review
-------------

A second reading of the plan and the specification found three cases, all by reasoning.
The first was then run at schematic level (kit devices, tt and ss, the study's strike)
in a scratch study, and the plan was changed for all three.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 14
     - With one internal clock chain, a strike on CLK_B or CLK_BB opens every write
       device of a DICE latch at once, so the latch takes D and Q ends wrong. The
       scratch run upset a one-chain DICE flip-flop from 60 fC at tt and 40 fC at ss
       on the clock nets, and on no other net up to 200 fC.
     - serious
     - Every DICE-type cell has two independent clock chains from its one pin, each
       gating the write of one node of each latch, and Q is taken from a node that no
       write device drives. Clock nets are single targets of the study.
     - dice_single_node on hc_latch_dice_1 at both CI corners: the ladder strikes its
       four gate-chain nets with every other net but the supplies and inputs
       (``signoff run``, bench ladder_hc_latch_dice_1). Not built yet: hc_dff_dice_1.
   * - 15
     - A PMOS drain of one DICE node and an NMOS drain of the next, struck together,
       turn off every device that drives the two nodes, and the ring can flip. A
       protective drain "of the opposite type to the struck drains" does not exist for
       a mixed pair.
     - serious
     - Mixed pairs are pairs. A protective drain is on one of the pair's nets and of
       the opposite type to the struck drain on that net.
     - Partly: the pair list holds the mixed pairs of a hand-written DICE ring
       (``tests/test_seu_targets.py``). Not built yet: leap_interposition and
       hc_dff_leap_1.
   * - 16
     - A target that upsets between 60 and 120 fC and recovers at 200 fC reads
       "> 200 fC" in both benches, because both strike 200 fC first.
     - serious
     - dice_single_node strikes every single target of a DICE-type cell at a fixed
       ladder (5, 10, 20, 40, 60, 80, 100, 150, 200 fC) inside ``signoff run``.
     - dice_single_node on hc_latch_dice_1 inside ``signoff run`` (bench
       ladder_hc_latch_dice_1), and ``tests/test_seu_ladder.py``, which counts a
       recorded target that upsets only at 60 and 80 fC. The fault dice_interlock_cut
       must fail the row. The bisection tests record that a band below an upset at
       200 fC is missed (``tests/test_seu_bisection.py``).

Review of the plan change
-------------------------

The changes above were reviewed once more by reading, against the requirements and the
whole plan. No simulation was run for these findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 17
     - The LEAP rules conflict for one unfolded ring holding 0 1 0 1: the NMOS pair
       b, d goes one drain in each row, the mixed pairs then put a and c in opposite
       rows, and the PMOS pair a, c must be side by side in one band.
     - serious
     - hc_dff_leap_1 starts from a worked placement of both rings and both clock
       chains, made with the geometry tool before wiring. A pair that cannot be
       interposed stays listed as a miss.
     - Not built yet: the geometry tool and hc_dff_leap_1.
   * - 18
     - With two clock chains, one track through a drain of each chain opens every
       write, and a glitch on one chain leaves a node undriven for a small strike on
       its neighbour. Pairs were taken only within the holding latch.
     - serious
     - The chains' drains are sensitive drains; pairs include every chain-1 drain with
       every chain-2 drain and every chain drain with the ring it writes.
     - Not built yet: the pair list covers the holding latch only
       (``review:chain_pairs``, row 21).
   * - 19
     - On one extracted node a protective pair is a single strike of less charge, so
       once dice_single_node passes, the n1/n2-type pair always reads "> 200 fC" and
       dice_pair_order holds by construction.
     - serious
     - The row stays, and the study states beside it that it follows from
       dice_single_node. The protective drain is measured by the track strike.
     - Partly: protective pairs are struck with the PMOS drain at 0.5 of the NMOS
       drain's charge. Not built yet: dice_pair_order and the track strikes.
   * - 20
     - A clocked ring restores a struck node through two devices in series and holds
       it flipped about 110 ps longer, so a choice of ring on area, power and delay
       alone could pick the weaker one.
     - moderate
     - The comparison includes the least single and pair critical charge at ss.
     - The DICE latch's notes give both forms' figures at schematic level and after
       extraction, with the least single and pair charge at ss (``python -m
       hardcells.latch_dice --extracted``). The unclocked form's study layout was placed
       wide, and its write margin after extraction was not found.

Review of the critical-charge benches
-------------------------------------

The benches fix parts of the study that the plan left open: how a state is set, when a
strike has settled, the polarity of a net between the rails, which latch holds, and how
protective pairs and latent flips are counted. A fresh reviewer was given the plan's
soft-error study and these rules, and ran the benches on the three built cells and on
hand-written cells (a latch with clocked-inverter feedback, a DICE latch with two clock
chains, a C-element with a skewed output inverter) at tt_1p20V_27C and ss_1p08V_125C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 21
     - Pairs cover the holding ring only. In a DICE latch with two clock chains the
       plan also asks for every chain-1 drain with every chain-2 drain and every chain
       drain with the ring it writes. On the reviewer's DICE latch these 12 pairs
       upset from 31.8 fC, below every chain single.
     - serious for the DICE cells
     - A cell's kind will name its two chains, and the pair list adds both sets.
     - Not built yet: the DICE cells (``review:chain_pairs``).
   * - 22
     - A loop was counted as holding while it was written, when the write came through
       an internal net rather than straight from an input: a latch with clocked-inverter
       feedback while transparent, a DICE latch while written, and hc_celem_1 with A
       equal to B.
     - moderate
     - A loop is written, and holds nothing, when one of its storage nets reaches a
       supply or an input through conducting devices that are all gated from outside
       the loop. The holding sets of the three built cells did not change.
     - ``tests/test_seu_targets.py`` on ``clocked_latch.spice`` and ``celement.spice``;
       the old rule fails three of the new tests.
   * - 23
     - On a net at 0 the protective pair pulls the net further down, so about half the
       protective pairs read "> 200 fC" by construction. The reviewer proposed giving
       the full charge to the sensitive drain.
     - moderate as reported
     - Not taken. The share stands for the smaller charge that a PMOS drain in its
       NWell collects on the same track, so it stays on the PMOS drain whatever the
       net's level. Each such pair costs one run, and ``doc/study.md`` says why it reads
       "> 200 fC".
     - The bench outputs of every run list these pairs.
   * - 24
     - ``latent_flips`` summed runs over both searches, so it measured the length of
       the search rather than the flips.
     - moderate
     - The figure is now ``latent_targets``, targets with a latent flip in either
       bench, and each search records ``latent_fc``, the least charge that left one.
     - ``tests/test_seu_summary.py``, figures of the recorded case.
   * - 25
     - A struck node regenerating slowly near mid-rail, with Q already at a rail, can be
       read as settled. Shown on a copy of hc_celem_1 with a skewed output inverter at
       ss, read at 3 ns as an upset that recovered by 40 ns.
     - minor
     - Not taken. Asking every watched net to end within 10 % of a rail stops the bench
       on sg13g2_dfrbp_1, whose net7 settles near 0.4 V after an upset. The real
       hc_celem_1 showed no wrong verdict in the reviewer's scans.
     - None. It stays a known weakness of the reading rule.
   * - 26
     - A strike within about 1e-4 fC of the critical charge of the weak keeper has not
       settled at 10 ns, and the bench stops without an output.
     - minor
     - Not taken. An undecided reading must fail. The charges of both searches are
       fixed, so such a stop repeats on every run and cannot pass unseen.
     - None.
   * - 27
     - The operating point was checked on Q alone, so a storage net could start at the
       wrong level unnoticed.
     - minor
     - Every net of the holding latch that stood within 10 % of a rail after the write
       sequence must keep its level at the operating point.
     - ``tests/test_seu_bench.py``, a feedback node seeded at the wrong rail.
   * - 28
     - ``runs`` counted strikes, and a strike read late takes two or three ngspice runs.
     - minor
     - Each search records ``simulations``, and the bench prints both counts.
     - The bench's own lines in every signoff run.
   * - 29
     - ngspice folds the case of node names, so nets ``d`` and ``D`` of one cell would be
       one node in the decks.
     - minor
     - A netlist with such nets is refused.
     - ``tests/test_seu_targets.py``.

Findings 22, 24, 27 and 28 were fixed in the benches. The reviewer also swept every
"> 200 fC" target of the three cells at tt from 4 to 200 fC in 4 fC steps and found no
band of upsets below 200 fC.

Review of the rail keep-out, the flow include and the geometry sources
-----------------------------------------------------------------------

A routed design of about 35 flip-flops on hc_dff_basic_1, under the platform's power grid
as it stands, failed LVS because the cell's Metal2 crossed the VDD rail under a via stack.
The plan then moved every rail crossing into GatPoly and gave designs one include for the
flow. A fresh reviewer read that change against the requirements and the whole plan and
ran five small yosys cases. Its findings are rows 30 to 34.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 30
     - A LEAP-DICE node folded into both rows is joined across the VDD rail in GatPoly.
       A geometry tool that traces nets through Cont and Metal1 only sees two nets, so
       the cross-check against Magic fails on a correct cell and interposition counts a
       false miss.
     - serious
     - Connectivity is traced through source and drain Activ, Cont, GatPoly, Metal1,
       Via1 and Metal2, nets are named from labels and matched through the extracted
       netlist, and drains are compared per diffusion region.
     - Not built yet: the geometry tool, with a test on a net that crosses the rail in
       GatPoly, and geometry_crosscheck on every row cell. The redrawn hc_dff_basic_1
       and hc_celem_1 already join nets across the rail in GatPoly, so they will be its
       first cases.
   * - 31
     - A datasheet that copies the critical charge from the committed study table is
       built before ``signoff run`` and the table after it, so a changed charge passes
       ``rebuilt`` with the old figure on both sides.
     - serious
     - The datasheet links to the study and carries no critical charge.
     - The datasheets of hc_dff_basic_1 and hc_celem_1 carry no critical charge today.
       Not built yet: the link from each datasheet to the cell's critical charge in
       ``doc/study.md``.
   * - 32
     - A switch that maps every inferred flip-flop onto our cells lets yosys take the
       smallest match, the unhardened hc_dff_basic_1, and a register with an
       asynchronous reset stops synthesis, because no cell of ours has a reset.
     - serious
     - The switch ``HC_FLOP`` of ``flow/hardcells.mk`` names one flip-flop and marks our
       others dont_use. The kit has no flip-flop without a reset, so none of its cells is
       marked. Reset flip-flops stay on the kit's cells, and the include prints how many
       did after synthesis.
     - ``tests/test_block.py`` reads the cell of every register back from the routed
       block's netlist: the inferred registers on hc_dff_basic_1 and the reset register
       on sg13g2_dfrbpq_1, with cases that must fail. ``tests/test_flow.py`` holds the
       include's settings and the kit's Liberty to having no plain flip-flop.
   * - 33
     - SWAP_ARITH_OPERATORS = 1 stops the flow at floorplan unless
       OPENROAD_HIERARCHICAL = 1 is set too, and the pair was untried with
       double-height cells.
     - moderate
     - The include sets OPENROAD_HIERARCHICAL = 1 wherever SWAP_ARITH_OPERATORS or
       SYNTH_WRAPPED_OPERATORS is set.
     - ``make block``: the block sets SWAP_ARITH_OPERATORS = 1 and routes with its 16-bit
       adder mapped by ABC9 and the double-height cells placed. ``tests/test_flow.py``
       reads the setting back in both cases.
   * - 34
     - The flow's yosys reads the Liberty that OpenROAD times with. A statetable
       C-element stops it ("Can't resolve wire name IQ"), and a view without the
       function leaves a blackbox that stops ABC9 ("has no timing").
     - moderate
     - Planned: hc_celem_1 as a latch group (enable (A*B)+(!A*!B), data_in A) in the
       committed Liberty. Not taken, because ``signoff`` liberty refuses that form with
       "no latch enable found for A -> Y" and OpenSTA then times A to Y as a latch arc of
       zero delay. The committed Liberty keeps the statetable, and yosys alone reads a
       view in which the statetable becomes that latch group.
     - ``tests/test_synthesis_view.py`` runs yosys with the flow's read flags on the
       committed Liberty (refused) and on the view (read). The pending row
       ``cell:hc_celem_1:latch_group`` holds the refusal.

Review of the P+ bridges
------------------------

With every crossing in GatPoly, scratch searches found no ordering of hc_dff_basic_1 that
the row engine draws in 11, 12 or 13 sites. The row template then gained a second way
across the VDD rail, a strip of P+ Activ that joins one net's PMOS diffusion in both rows
through an opening of the well tie (Row template, section P+ bridges), and the cell was
redrawn at 13 sites with m and s bridged. A fresh reviewer read the change against the
requirements, built scratch cells at each limit and ran them through the kit's DRC and
signoff's abutment check beside our cells and kit cells, compared extracted drain areas
with the drawing, and ran the clock-to-Q and critical-charge benches with and without the
bridges' junction. It did not run the routed block, pex, liberty, arcs, the soft-error
bench at ss or mismatch. Its findings are rows 35 to 44.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 35
     - The branch as reviewed carried the 11-site LEF and Liberty, so signoff placed the
       tap over the cell's right edge and found DRC errors there, and three tests failed
       (a strict expected failure that now passed, and the row outline test, which did not
       know the bridges).
     - serious
     - The views were rebuilt with ``make refresh``, the expected failure and the pending
       row of the old fault were removed, and the outline test leaves the bridges out.
     - ``signoff run`` (rebuilt, drc, abutment) and ``make test`` in CI.
   * - 36
     - hc_dff_basic_1 is 13 sites, where the plan allows 11.
     - serious
     - No ordering in 11 sites was found, and the search for 12 was stopped unfinished.
     - The pending row ``plan:hc_dff_basic_1:sites``.
   * - 37
     - Are the bridge limits of 0.53 from a side and 1.055 between bridges exact?
     - holds
     - They are. At 0.525 and at 1.05 the kit's deck finds pSD.l holes of 0.69 by 0.36.
     - The reviewer's scratch DRC and abutment runs. ``tests/test_rows.py`` holds the
       engine to both limits and to Act.a, each with a case just past it.
   * - 38
     - Openings of the tie merged only when closer than Act.a leave pieces of 0.15 to
       0.30 um, which fail Act.d (0.122 um²) and pSD.g.
     - serious
     - Openings closer than 0.41 (Act.d over the tie's 0.30 height) merge, and the frame
       refuses an inner piece under 0.41.
     - ``tests/test_rows.py``: merge at 0.405 and none at 0.41, and an inner piece at
       0.41 and 0.405.
   * - 39
     - A bridge 0.53 from a side leaves a 0.32 um stub of tie with no contact, which fails
       Act.d beside a cell whose tie is open at that side.
     - moderate
     - A piece at a side shorter than 0.41 runs out to the side. hc_dff_basic_1's tie is
       now open from its left side to the m bridge.
     - ``tests/test_rows.py``: a stub of 0.41 kept and one of 0.405 removed.
   * - 40
     - A bridge beside a gate at the least pitch comes 0.04 from the gate's end cap
       (Gat.d), and the engine drew it.
     - moderate
     - The engine refuses a bridge within 0.07 of a gate's poly before it draws anything.
     - ``tests/test_rows.py``: the bridge at 0.07 from the gate and at 0.065.
   * - 41
     - Bridges beside kit cells, hc_celem_1, the tap and the fill, beside a poly column, in
       both flips; latch-up with the tie opened at several places; a PMOS wider than 0.70.
     - holds
     - Kit cells stop their pSD at 3.60 and run their tie to the side, so they never close
       a hole. LU.a found nothing. Every PMOS is top-aligned at 3.30, where the strip
       starts.
     - The reviewer's scratch runs of the kit's decks.
   * - 42
     - Does extraction count the bridge's area twice or not at all?
     - holds
     - The two drains of m and of s share the region, 0.809 um² and 6.32 um of edge,
       which is the drawing with the bridge. That is about 0.18 fF more per node at zero
       bias.
     - The reviewer's ``signoff extract`` of the cell.
   * - 43
     - The bridges' junction costs about 1 % of the clock-to-Q ratio (1.190 against 1.179
       at ss in the reviewer's deck), and the ratio meets 1.2 with 0.4 % to spare at ss in
       ``signoff run``.
     - moderate
     - The bridges are drawn at the least width. The margin is a listed weakness of the
       cell.
     - ``signoff run``, spec rows of clock_to_q; hc_dff_basic_1 notes, section Weaknesses
       left.
   * - 44
     - m and s each become one P+ region of two drains that spans both rows and lies
       under the rail. The planned geometry tool must take Activ that touches no gate and
       one region against two Magic devices, the rule on an NMOS drain between two PMOS
       drains across the rail cannot be judged for a region on the rail, and the
       reference's P+ area on m and s grows by 22 %, which favours hardened cells drawn
       without bridges in any area-based figure. The critical charge of m and s moved by
       at most 1.4 % at tt.
     - serious
     - None yet, because the geometry tool is not built.
     - Not built yet: the pending row ``plan:study:geometry`` names the case, and the
       tool's tests need a bridged cell.

Faults found in the characterisation
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 45
     - The first delay edge came 2 ns after the write, before Q settled into 300 fF at
       ss, so GATE to Q rise read 12 % fast.
     - serious
     - The edge waits the load's window; an unsettled start stops the run.
     - ``make handcheck`` re-simulation.
