# Test block

`hc_block` is a small block that places and routes our row cells among kit cells, in the
manner of the LEAP-DICE paper's test chip. A serial input feeds two identical 8-bit shift
chains of hc_dff_basic_1. Eight hc_celem_1 vote bit by bit between the two chains, and the
voted byte is registered. A 16-bit register sums the voted bytes, and a flag with an
asynchronous reset records whether the chains have ever disagreed. A master-slave pair of
hc_latch_dice_1 passes the serial input to an output one cycle late.

| port | direction | function |
|---|---|---|
| clk | in | clock of every register |
| rst_n | in | asynchronous reset of the mismatch flag, active low |
| si | in | serial input of both chains |
| voted[7:0] | out | voted byte, registered |
| total[15:0] | out | running sum of the voted bytes, modulo 2^16 |
| mismatch | out | set by the first clock edge at which the chains differ, cleared by rst_n |
| relayed | out | si through the latch pair, changing at the rising clock edge |

| register | cells | how it is mapped |
|---|---|---|
| bit_[i].flop_a, bit_[i].flop_b | 16 hc_dff_basic_1 | instantiated by name |
| bit_[i].voter | 8 hc_celem_1 | instantiated by name |
| voted | 8 hc_dff_basic_1 | inferred, through the include's switch (HC_FLOP) |
| total | 16 hc_dff_basic_1 | inferred, through the switch. The adder is mapped by ABC9 |
| mismatch | 1 kit flip-flop | inferred with an asynchronous reset, which none of our cells has yet |
| latch_m, latch_s | 2 hc_latch_dice_1 | instantiated by name, transparent while clk is low and high |

Port buffers, the adder's gates and the clock tree are kit cells chosen by yosys, the
resizer and CTS.

The block was first built with a kit stand-in for the voters, before hc_celem_1 had its
views, and `make block HC_CELEM=kit` still builds that form. The stand-in is a majority of
the two chains and the registered vote, so it holds its output while the chains disagree,
as a C-element does, one cycle late. The default, `HC_CELEM=cell`, instantiates hc_celem_1.

## Flow

`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on the ihp-sg13g2 platform with
`block/config.mk`, in `build/block` and with 4 threads (`BLOCK_THREADS`). It copies the
final database, GDS, DEF and netlist to `build/block/6_final.*`, prints the flip-flops left
on kit cells, the tap, fill and detailed-route counts and its wall time, and runs
`python -m hardcells.block` on the DEF and the netlist.

`block/config.mk` includes `flow/hardcells.mk` (README, section "Using the library in a
flow") and sets nothing that the include sets. Its own settings are these.

| setting | value | reason |
|---|---|---|
| SWAP_ARITH_OPERATORS | 1 | yosys maps through ABC9 (`abc_new`), and the include turns on OPENROAD_HIERARCHICAL |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, PLACE_DENSITY | 30 %, 1, 0.60 | |
| OR_SEED | 42 | the detailed router's seed; no other step takes one |
| clock | 5 ns on clk, 1 ns input and output delay | `block/constraint.sdc` |

HC_FLOP is left at its default, hc_dff_basic_1. The platform's `pdn.tcl` is used
unchanged, with no placement blockage. With hc_dh rows present, its Metal1 followpins put
VSS at 7.56 k um and VDD at 3.78 + 7.56 k um from the core's bottom, which is the template's
VSS, VDD, VSS order for every double-height cell.

`pdngen` drops a Via1 to TopVia1 stack on every VDD followpin under each VDD stripe of
TopMetal1 (and on every VSS followpin under each VSS stripe). The stack's Metal2 covers the
rail for 1.84 um under the 2.2 um stripe. hc_dff_basic_1 and hc_celem_1 run Metal2 columns
across their VDD rail, and where one lies under a VDD stripe it shorts to VDD. Nothing in
the flow compares the stacks, which are drawn before placement, with cell obstructions, and
only `signoff` LVS finds the short. Until the cells keep Metal2 off the rail, the routed
block fails LVS on these shorts (see Results).

## Checks

`hardcells/block.py` reads the routed DEF. It reads every Metal1 wire of the special nets
and holds it to the template: VSS at an even and VDD at an odd multiple of 3.78 um above the
core's bottom, 0.44 um wide, and a rail of the right net across the whole core at every such
height. It also holds every instance of a cell on the hc_dh site (from the LEF in `lef/`) to a
site of an hc_dh row, in R0 or MX.

It also reads the final netlist, flattened from hc_block, and holds every flip-flop to the
table of registers above. Each named instance must be on its cell. Each bit of voted and
total, found by the name that yosys gives it (`total[3]$_DFF_P_`), must be on HC_FLOP.
mismatch must be on a kit flip-flop, and no other flip-flop may be present.

`tests/test_block.py` runs these checks on small cases in `tests/cases/block` and on the
routed block. A copy of the routed DEF with one VDD and one VSS rail swapped must fail, and
so must a copy of the routed netlist with bit 3 of total on sg13g2_dfrbpq_1. The tests fail
when `build/block/6_final.def` or `build/block/6_final.v` is missing, so `make check` runs
`make block` first.

`signoff run signoff/hardcells.toml --only routed` runs the kit's DRC and LVS on the final
GDS and checks that the block uses every row cell of the library.

## Results

`make block` (6 threads for the flow, on the shared 8-core machine) and then `signoff run`
on 2026-12-20, with every row cell drawn under the rail keep-out (hc_dff_basic_1 at 13
sites, hc_latch_dice_1 at 20):

| figure | value |
|---|---|
| wall time of the block stage | 148 s |
| core | 102.72 by 98.28 um, 26 kit rows, 13 hc_dh rows |
| hc_dff_basic_1, hc_celem_1, hc_latch_dice_1 | 40 (16 named, 24 inferred), 8, 2 |
| kit flip-flops | 1 (mismatch, sg13g2_dfrbpq_1), as the include's count printed |
| hc_tap_dh, hc_fill_dh | 26, 1526 |
| kit fill | 211 instances |
| detailed-route violations | 0 |
| worst setup slack, from the flow's final report | 1.68 ns at a 5 ns clock |
| `python -m hardcells.block` | 27 Metal1 rails, 1602 double-height instances, 40 hc_dff_basic_1 and 1 sg13g2_dfrbpq_1, 0 errors |
| `signoff` routed | uses of all five row cells, DRC with no violation, LVS with 1910 devices matched |

The block is built with the platform's pdn.tcl unchanged and no placement blockage. The
run before hc_dff_basic_1 was redrawn (at 89fbe79, the cell still crossing its VDD rail in
Metal2) routed as cleanly but failed LVS on VDD shorted into bit_[0].flop_a, whose Metal2 met
a via stack of the power grid, as the keep-out predicts. The worst setup slack fell from
2.56 ns to 1.68 ns when the latch pair was added. We have not looked at which path sets it.

The block's timing, antennas and metal density are not judged by `signoff`, and we have not
checked them beyond the flow's own reports. The kit stand-in form (`HC_CELEM=kit`) was not
built with this block.
