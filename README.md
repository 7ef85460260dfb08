# hardcells

Soft-error-resilient flip-flops and latches for IHP SG13G2, drawn as double-height
cells on a site of our own (`hc_dh`, 0.48 by 7.56 um), with a study that compares
them after extraction. The cell topologies are those of Lee et al., "Design Framework
for Soft-Error-Resilient Sequential Cells" (IEEE Trans. Nucl. Sci., 2011), resized
for the kit's 1.2 V devices `sg13_lv_nmos` and `sg13_lv_pmos`.

| cell | function | status |
|---|---|---|
| hc_tap_dh | well and substrate ties, row ends | layout, LEF, Liberty, Verilog |
| hc_fill_dh | filler, one site | layout, LEF, Liberty, Verilog |
| hc_dff_basic_1 | positive-edge D flip-flop, transmission-gate master and slave, the study's reference | layout, schematic, LEF, Liberty, Verilog with specify, datasheet; 13 sites where the plan allows 11 (signoff/pending) |
| hc_celem_1 | two-input C-element with a weak keeper, Y follows A and B when they agree | layout under the rail keep-out, schematic, LEF, Liberty, Verilog, datasheet |
| hc_latch_dice_1 | D latch transparent while GATE is high, clocked DICE ring with two gate chains | layout under the rail keep-out (20 sites), schematic, LEF, Liberty, Verilog, datasheet; the unclocked ring form, drawn for the comparison, is not a library cell |

What is still to come stands in `signoff/pending`, one row each.

## Building

    make            # builds every cell and view, runs signoff run, prints what it signed off
    make check      # make block, unit tests and make keeper, then make

    make lib        # Liberty at both CI corners from our own ngspice runs, into build/lib
    make pictures   # build/doc/CELL.png of every library cell, drawn with klayout
    make report     # the tables of doc/study.md, from the last signoff run and its bench outputs
    make datasheet  # build/datasheets/CELL.md of every cell with signal pins, from the committed Liberty
    make keeper     # the keeper margin of hc_celem_1 in the schematic, at seven corners
    make flow       # the GDS and the yosys view that flow/hardcells.mk needs, under build/
    make block      # the routed test block under build/block (OpenROAD-flow-scripts, 4 threads)
    make trials     # signoff drc of every generator 1 and 2 attempt of doc/cells.md, under build/trials

`make` sets up `.venv` from `pyproject.toml`. GDS, LEF, Liberty, Verilog, datasheets and
the layout pictures are written under `build/`. The LEF in `lef/`, the Liberty in `lib/`,
the Verilog in `verilog/` and the datasheets in `doc/datasheets/` are committed, and
`signoff` holds each equal to the rebuilt one (Liberty figures within 1 % or 0.5 ps).
After a deliberate change, `make refresh` copies the new views over the committed ones.
The study table is not rebuilt by `make`, because it reads the signoff run itself.
`make check` builds the block before the unit tests, because its tests read the routed block.
The notes "Test block" in the block folder describe the block and its results.

## Using the library in a flow

A design built with OpenROAD-flow-scripts on the ihp-sg13g2 platform takes our cells
through one line of its `config.mk`, after PLATFORM:

    include $(HARDCELLS)/flow/hardcells.mk

`make flow` in this repository must have run first, because the GDS and the Liberty view
that yosys reads are built under `build/` and not committed. The include stops make with a
message when either is missing. It sets the following, and a design must not set them
again after the include line.

| setting | value | reason |
|---|---|---|
| ADDITIONAL_LEFS | `lef/hc_site.lef`, then every other `lef/*.lef` | the site must be known before the cells that name it |
| ADDITIONAL_GDS | `build/gds/*.gds` | the cells' layout for the final merge |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | `lib/hardcells_tt_1p20V_27C.lib`, `lib/hardcells_ss_1p08V_125C.lib` | our two CI corners. We have no fast-corner Liberty, so CORNERS must not name fast |
| CORNERS | typ slow | the OpenROAD steps read the committed Liberty of each corner only when CORNERS is set, and read LIB_FILES otherwise |
| LIB_FILES | the platform's typical Liberty and `build/flow/hardcells_tt_1p20V_27C.lib` | read by yosys only, see below |
| ADDITIONAL_SITES | hc_dh | floorplan cuts hc_dh rows from the core's bottom at a 7.56 um pitch beside the CoreSite rows |
| DONT_USE_CELLS | adds every flip-flop of ours except HC_FLOP | see the switch below |
| TAPCELL_TCL | `flow/tapcell.tcl` | hc_tap_dh at both ends of every hc_dh row. `tapcell` mirrors the right-hand endcap (MY or R180), and the template allows R0 and MX only, so each tap takes its row's orientation |
| PRE_FILLCELL_TCL | `flow/fill.tcl` | hc_fill_dh on every free hc_dh site. `filler_placement` fills the kit rows first and never uses hc_fill_dh |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | single-row gaps beside kit cells, after hc_fill_dh |
| POST_SYNTH_TCL | `flow/kit_flops.tcl` | prints how many flip-flops stayed on kit cells |
| OPENROAD_HIERARCHICAL | 1 where SWAP_ARITH_OPERATORS or SYNTH_WRAPPED_OPERATORS is set, else 0 | the flow's `scripts/util.tcl` stops the first OpenROAD step after yosys on either without it |

Every gap of an hc_dh row must be filled. hc_celem_1 has P+ diffusion 0.105 um inside its
sides and pSD 0.07 um past them, so beside an empty site it would fail pSD.c (0.18 um) by
5 nm, as the first hc_dff_basic_1 of the same geometry did.

### The flip-flop switch

`HC_FLOP` names the one flip-flop of ours onto which yosys maps every plain register that
it infers. It defaults to hc_dff_basic_1 and must be set above the include line, for
example `HC_FLOP = hc_dff_leap_1` once that cell is built. Our other flip-flops (every
`lef/hc_*dff*.lef`) are dont_use, because yosys's `dfflibmap` otherwise takes the smallest
cell that matches.

In a scratch run that was not committed, we gave yosys 0.69's `dfflibmap` the kit's typical
Liberty and ours and a module with one register of each kind (plain, falling edge, enable,
synchronous reset, asynchronous reset active low and active high, asynchronous set). It
found the following.

- No kit flip-flop is plain. Every `ff` group of sg13g2_stdcell_typ_1p20V_25C has a clear
  on RESET_B, and the scan cells also have a next_state of three pins. So the include marks
  no kit cell dont_use, and doing so would leave registers with a reset no cell to go to.
  `tests/test_flow.py` holds the kit's Liberty to that.
- dfflibmap takes hc_dff_basic_1 as the direct match for a plain rising-edge register and
  sg13g2_dfrbpq_1 for one with an active-low asynchronous reset. Registers on the falling
  edge, with an enable or with a synchronous reset end up on hc_dff_basic_1 with an
  inverter or gates in front. An active-high reset or an asynchronous set ends up on
  sg13g2_dfrbpq_1 with inverters.
- Without our Liberty, a plain register goes to sg13g2_dfrbpq_1 with RESET_B tied high.
- Inferred latches go to the kit's latches through the platform's latch map, and
  hc_celem_1 is never a match.

A register with an asynchronous set or reset therefore stays on a kit cell until our
reset variants exist. After synthesis `flow/kit_flops.tcl` lists every edge-triggered
register (OpenSTA's `all_registers -edge_triggered`) whose cell is not ours, for example

    [INFO FLW-0903] hardcells: 1 flip-flops on kit cells: mismatch$_DFFE_PN0P_ (sg13g2_dfrbpq_1)

A kit flip-flop that the design instantiates by name is counted too. Cells instantiated by
name, such as hc_celem_1 and our latches, stay usable that way.

### Liberty of hc_celem_1 in the flow

The committed Liberty states hc_celem_1 as a `statetable`, which yosys cannot read ("Can't
resolve wire name IQ in hc_celem_1"). We tried a `latch` group instead, with enable
"(A*B)+(!A*!B)" and data_in "A". Yosys reads it and ABC9 maps around it, but OpenSTA warns
"no latch enable found for A -> Y" and turns the arc from A into a latch D to Q arc of zero
delay. In a scratch OpenSTA run on a netlist of three hc_dff_basic_1 and one hc_celem_1, the
path through A arrived at 0.176 ns instead of 0.383 ns. In a scratch copy of the repository
with the statetable replaced by hand, `signoff` liberty failed on the warning at both
corners. Neither run was committed. A view without the statetable and without Y's function makes the cell a blackbox,
which ABC9 refuses ("has no timing"). So the committed Liberty keeps the statetable, and
`make flow` writes a view for yosys alone in which every C-element statetable becomes that
latch group (`python -m hardcells.views.synthesis`). The OpenROAD steps read the committed
Liberty, since the include sets CORNERS.

## Characterisation

`make lib` extracts the logic cells with `signoff extract`, so that the netlist is the one
that `signoff` simulates, and runs `python -m hardcells.characterise CORNER` at
tt_1p20V_27C and ss_1p08V_125C. The corners are read from the sign-off configuration.
Decks are plain ngspice decks, one session and one run folder per worker under
`build/characterise/`, as many workers as cores, each point of a session set by `alter`.
Every stage prints its run count and wall time.

| figure | how |
|---|---|
| delay and slew, CLK to Q | 7 by 7 on the kit's index grids, two more points about a bend sharper than 10 % |
| internal energy, CLK to Q | supply energy of the same runs less leakage, less C V² on a rising Q |
| setup and hold | 4 by 4 on the kit's constraint grid, bisection in 8 steps after a bracket that must pass and fail |
| minimum pulse width | CLK high and low, the same bisection, over the four constraint slews |
| pin capacitance | charge over swing at a 50 ps edge, mean over the states with Q standing |
| input internal energy | D with CLK high and low, CLK with D equal to Q, over the seven slews |
| leakage | supply power at an operating point in each of the eight states of CLK, D and Q |

Thresholds are 50 % for delay and 20 to 80 % for slew, and input edges are straight
rail-to-rail ramps. A constraint holds while clock-to-Q grows by no more than 10 %
against the same race with a long gap. These are stated once in
`hardcells/characterise/conditions.py` and written into each Liberty header. A delay run
first stores the opposite level and gives the output as long to settle into the run's
load as each timed edge gets. A run that ngspice does not finish, a garbled output file, a
warning in its log, an output that has not settled when its edge begins or by the end of
its window, or a bracket that does not pass and fail stops the characterisation, so no
number is written for it.

Measured on 8 cores on 2026-12-19, with other jobs sharing the machine. The first `make check`
ran hc_dff_basic_1 alone in 810 ngspice runs a corner, 44 s at tt_1p20V_27C and 45 s at ss_1p08V_125C, of which the
setup, hold and pulse-width searches took 720 runs and 35 to 37 s. On 3 workers the tt
corner took 98 s and gave the same file. In the clean-clone CI run with hc_celem_1 added
(88 runs a corner), each corner took 898 runs in 56 s (tt) and 53 s (ss).

### Latches

Every latch of the plan is transparent while GATE is high, with the ports D, GATE and Q of
the kit's sg13g2_dlhq_1, and `python -m hardcells.characterise` takes any cell named
`hc_latch_*` to be one. The conditions above hold, and the figures differ from the
flip-flop's as follows.

| figure | how |
|---|---|
| delay, slew and internal energy | D to Q with GATE high and from rising GATE to Q, each both ways, four events in one run a grid point |
| setup | D against falling GATE, timed from D because the open latch passes D on. It holds while D to Q grows by no more than 10 % |
| hold | D against falling GATE. It holds while Q stays within 10 % of the supply of its level |
| minimum pulse width | GATE high only |
| pin capacitance of D | mean over GATE low with Q standing and GATE high with Q following |
| input internal energy | D with GATE low and Q at either level, GATE with D equal to Q |
| leakage | the six states that the latch can hold (with GATE high, Q equals D) |

The Liberty states the cell as a `latch` group with enable GATE and data_in D, as the kit
does for sg13g2_dlhq_1, with a combinational, positive-unate arc from D, a rising_edge
arc from GATE, setup_falling and hold_falling on D, and min_pulse_width on GATE. We tried
a statetable of the same cell as well. signoff's liberty, logic and arcs checks passed both
forms, but OpenSTA reads the statetable as a rising-edge flip-flop with no time borrowing
and yosys's `dfflibmap` refuses to map a D latch onto it, while both handle the latch group.

`tests/cases/characterise/latch/` holds the Liberty and Verilog of the hand-written latch
`tests/cases/characterise/hc_latch_case_1.spice`, written by

    python -m hardcells.characterise tt_1p20V_27C --netlists tests/cases/characterise --area 32.6592 \
        --workers 2 --runs build/characterise --out tests/cases/characterise/latch hc_latch_case_1

which took 770 ngspice runs in 78 s on 2 workers (680 of them and 65 s in the setup, hold
and pulse-width searches). `--area` stands in for a LEF, which a netlist without layout
lacks. `signoff run tests/cases/characterise/latch/models.toml --only logic,liberty,arcs -j 2`
judges that pair against the netlist.

`make verilog` writes the Verilog models from the typical Liberty. The path delay is the
table entry at the second slew and load of the template (96.6 ps, 23.4 fF), and setup,
hold and pulse width are the greatest entries of their tables.

## Critical charge

A strike is an ngspice `EXP` current between a drain node and its bulk rail, with
tau_rise 50 ps and tau_fall 164 ps, so the collected charge is I0 (tau_fall - tau_rise).
An NMOS drain strike draws current out of the net and a PMOS drain strike pushes it in.
`python -m hardcells.seu CELL` strikes every target of a cell at one corner, and `signoff`
runs it once a corner as the bench `seu_CELL` for hc_dff_basic_1, hc_celem_1 and the kit's
sg13g2_dfrbp_1. The code is in `hardcells/seu/`.

| step | how |
|---|---|
| state | the inputs write the value, the nets after the write seed `.nodeset`, and every strike run starts from that operating point with the inputs standing still; a railed net of the holding latch that changes level between the two stops the bench |
| states of a flip-flop | CLK low or high, 0 or 1 stored, D at the complement of the stored value |
| states of hc_celem_1 | 0 or 1 stored, A and B apart either way round |
| states of a latch | written with the gate high, then the gate low with 0 or 1 stored and D at the complement of the stored value |
| singles | every net but the supplies and inputs, with the drain type that moves it from its level (both types for a net between 20 and 80 % of the supply) |
| holding latch | the nets of every loop from gate to channel through the devices that are on, less any loop whose storage nets reach a supply or an input through conducting devices gated from outside it |
| pairs | every two sensitive drains of the holding latch on two nets, of one type or mixed, with the same charge |
| protective pairs | both drains of one net of the holding latch, the PMOS drain collecting 0.5 of the NMOS drain's charge |
| reading | Q 1 ns after the strike; where Q is not within 10 % of a rail or it or a railed net of the holding latch still moves by 2 % of the supply in the last 100 ps, the run is repeated and read at 3 ns, then 10 ns |
| upset | Q wrong at the reading; Q right with a net of the holding latch flipped is a latent flip, counted apart, once a target |
| bench one | 200 fC first (no upset gives "> 200 fC" in one run), then 10 halvings of 0 to 200 fC |
| bench two | 200 fC first, then 2, 4, 6 fC and on to the first upset (`hardcells/seu/sweep.py`, sharing no search code with bench one) |

Each run integrates the current of every strike source over the reading window. The
spec rows `bench_agreement` (at most one sweep step) and `charge_integral` (at most 1 %)
bind hc_dff_basic_1 and hc_celem_1 at both CI corners. sg13g2_dfrbp_1 has the same
figures as stretch rows, because `signoff` lets no binding row rest on a kit cell alone.
Each run folder holds `strikes.json` with every target and both results, which
`make report` reads for doc/study.md. The time step is fixed at 10 ps, because ngspice's
trapezoid sum misses the strike's charge by about (step / tau_rise)² / 12 (1.3 % at 20 ps).

Every reading is one ngspice `tran` in a session that ngspice keeps open in pipe mode,
one session and run folder a worker, with `set num_threads=1`. The bench prints, for each
search, the strikes and the ngspice runs that they took. A run that ngspice does
not finish, a measure that prints nothing, a state that the write sequence does not set
or a Q that has not settled 10 ns after the strike stops the bench with a non-zero exit.

The ladder bench, `python -m hardcells.seu.ladder CELL`, is written for the single-node
row of the DICE-type cells. Both searches strike 200 fC first, so a net that upsets within a
band of charge and recovers above it reads "> 200 fC" in both. The ladder instead strikes
every drain of every net but the supplies and inputs, gate and clock chains included, in
every state of the cell's kind, at 5, 10, 20, 40, 60, 80, 100, 150 and 200 fC. A net with
drains of both types is struck on both, whatever its level. Every rung is struck, whatever
the rungs below it did. The bench uses the write sequence, operating point and reading of
the searches, takes the same variables from `signoff` and the same fallbacks when run alone,
and writes every strike and its outcome to `ladder.json` in its run folder.

| figure | meaning |
|---|---|
| upsets | strikes that left Q wrong |
| strikes | strikes made, nine for each target |
| latent_flips | targets with a latent flip at any rung |
| charge_integral | worst error of a strike's injected charge against its nominal charge, in percent |

The bench ladder_hc_latch_dice_1 runs the ladder on hc_latch_dice_1 at both CI corners
inside `signoff run`, and the row dice_single_node (max 0) takes its upsets. Before the latch
was drawn we ran the command twice on 2026-12-20 on the hand-written latch
`tests/cases/seu/latch.spice` at tt_1p20V_27C, with G as the gate pin, as a check of the
whole command, and both runs gave the counts below. That latch has no hardening, so it
upsets.

| strikes | targets | ngspice runs | upsets | latent_flips | charge_integral | wall time |
|---|---|---|---|---|---|---|
| 180 | 20 | 180 | 41 | 0 | 0.31 % | 6.2 and 6.8 s in two runs on 2 workers |

## Sign-off

The project needs the installed `signoff` command, which judges the library through
`signoff/hardcells.toml`: the kit's DRC and LVS, extraction, LEF, abutment, the cells'
function in ngspice and the committed views. The last line of its output is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

The testbench `benches/clock_to_q.sp` places hc_dff_basic_1 beside the kit's
sg13g2_dfrbp_1, both extracted, each on its own supply and with four sg13g2_inv_1 on Q.
It runs at 40 MHz with D toggling every cycle, at tt_1p20V_27C and ss_1p08V_125C. Two rows
of `signoff/hardcells.limits.toml` bind it.

| row | bound | figure |
|---|---|---|
| clock_to_q_ratio | at most 1.2 | mean of rise and fall clock-to-Q, ours over the kit's |
| power_ratio | at most 1.0 | average supply power, ours over the kit's |

The clock-to-Q and power of each cell are stretch rows, so they are printed without a bound.

`make check` ends with `make handcheck`, which sums the switched capacitance of
hc_dff_basic_1 net by net from the netlist that signoff simulated and compares the power
it predicts with `dut_power_uw` at tt_1p20V_27C. The two must agree within 0.7 to 1.4 of
the simulated figure. The device constants come from `hardcells/characterise/device_capacitance.sp`.

The same target compares `dut_rise_ps` and `dut_fall_ps` at tt_1p20V_27C with cell_rise and
cell_fall of hc_dff_basic_1 in `lib/hardcells_tt_1p20V_27C.lib`, looked up at the bench's
clock slew and load. Each Liberty figure must lie within 0.97 to 1.04 of the bench's.

| input | value | from |
|---|---|---|
| clock slew | 30 ps | the bench's 50 ps 0-100 % clock edge, between the Liberty's 20 and 80 % thresholds |
| load | 11.47 fF | four times the `capacitance` of pin A of sg13g2_inv_1 in the kit's typical Liberty, and nothing else |

In the `make check` run of 2026-12-19 after the master inverter was widened, the bench gave
212.7 ps (rise) and 226.5 ps (fall) and the Liberty 217.0 and 228.7 ps, ratios 1.020 and
1.010. Rise and fall lie 6.5 % apart, and the band was narrowed from 0.95 to 1.05 so that
Liberty rise over bench fall (0.958) fails, as a swapped edge must.
A scratch ngspice run on 2026-12-19 of the extracted cell before that change, at the four
grid points around that slew and load, with a plain capacitor on Q, gave 217.1 ps (rise)
and 242.7 ps (fall) by bilinear interpolation, 2.0 % and 0.7 % above that bench (212.9 and
241.0 ps). The capacitor alone at 11.47 fF gave
219.8 and 246.4 ps, so the kit's pin figure loads Q slightly more than the extracted inverters.
Its deck was not committed. The four points are typed into a test case, which the tests
hold within the band against the bench's figures.

The third part of `make handcheck` checks the critical charge, which signoff takes from the
soft-error benches without simulating it again. `python -m hardcells.seu.handcheck` strikes
the slave node s of the extracted hc_dff_basic_1 with the clock low and 0 stored, on its PMOS
drains, with the benches' own code and a strike of 0.25 ps rise and 1 ps fall. The least
upsetting charge from the bisection must lie within 0.7 to 1.3 of C × VDD. C is summed in closed form
from the wiring capacitors on s, the channel, overlap and fringe of X6 and X23, and the
zero-bias junctions and overlaps of the four drains on s, with the parameters read from the
kit's model cards at the corner. The threshold VM of X6 and X23 comes from a DC sweep of the
two extracted transistors, and C × VM is printed beside the hand figure. The step of 0.1 ps
keeps every strike's charge, as the deck measures it, within 1 % of nominal, and a larger
error fails the check.

| corner | C (fF) | VM (V) | C × VDD (fC) | C × VM (fC) | simulated (fC) | ratio to C × VDD |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 6.878 | 0.606 | 8.254 | 4.165 | 7.617 | 0.923 |
| ss_1p08V_125C | 6.864 | 0.545 | 7.413 | 3.741 | 6.836 | 0.922 |

The figures are from `python -m hardcells.seu.handcheck` at each corner on the netlist of
`signoff extract`, 80 s a corner. We first held the charge against C × VM, but the simulation
needs 1.83 times that at both corners, too close to a factor of 2 to tell a fault from the
circuit. A fast strike has to carry the node past the node that it drives, which stands at the
other rail, and not only past VM. The node sb, the output of X6 and X23, is a poor choice,
because X23 pulls it back at full drive. A 1 ps strike there needed 54.9 fC at tt, 5.7 times its
C × VDD. In scratch runs that were not committed, halving and doubling the strike amplitude
gave ratios of 1.85 and 0.47, both outside the band, with the charge limit lifted. Strikes of
0.5/2 ps and 2.5/10 ps gave 7.81 and 8.59 fC, both inside, so the check does not see a wrong
time constant of that size.

## Layout

The row template is described in `doc/template.md` and held once in
`hardcells/template.py`. Each cell is generated by one module under `hardcells/cells/`;
`doc/cells.md` says how each was drawn. Schematics under `cells/` are written apart
from the layouts.

| cell | devices and contacts | wiring, rails, wells and implants |
|---|---|---|
| hc_tap_dh | tie contacts from PDKMaster (c4m-pdk-ihpsg13g2) | klayout.db |
| hc_fill_dh | tie contacts from PDKMaster | klayout.db |
| hc_dff_basic_1 | transistors, diffusion, gate and tie contacts from PDKMaster, placed by the row engine | klayout.db, by the row engine |
| hc_celem_1 | transistors, diffusion, gate and tie contacts from PDKMaster, placed by the row engine | klayout.db, by the row engine |

PDKMaster layouts are exported with pdkmaster-io-klayout and merged into the cell, so
each GDS is flat. `make trials` builds the generator 1 and 2 attempts of `doc/cells.md`,
stages each with a configuration, schematic and LEF of its own under `build/trials/`,
and prints signoff's drc rule counts for it; it is not part of `make check`.
