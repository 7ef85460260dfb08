# Test block

`hc_block` is a small block that places and routes our row cells among kit cells, in the
manner of the LEAP-DICE paper's test chip. A serial input feeds two identical 8-bit shift
chains of hc_dff_basic_1. Eight hc_celem_1 vote bit by bit between the two chains, and the
voted byte is registered in kit flip-flops.

| port | direction | function |
|---|---|---|
| clk | in | clock of both chains and the output register |
| si | in | serial input of both chains |
| voted[7:0] | out | voted byte, registered |

Our cells are instantiated by name in `hc_block.v`. The output register, the port buffers and
the clock tree are kit cells chosen by yosys, the resizer and CTS. hc_tap_dh ends every hc_dh
row, hc_fill_dh fills every double-height gap, and sg13g2_fill_1 and sg13g2_fill_2 fill the
single-row gaps beside kit cells.

The block was first built with a kit stand-in for the voters, before hc_celem_1 had its
views, and `make block HC_CELEM=kit` still builds that form. The stand-in is a majority of
the two chains and the registered vote, so it holds its output while the chains disagree,
as a C-element does, one cycle late. The default, `HC_CELEM=cell`, instantiates hc_celem_1.

## Flow

`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on the ihp-sg13g2 platform with
`block/config.mk`, in `build/block` and with 4 threads. It copies the final database, GDS
and DEF to `build/block/6_final.*`, prints the tap, fill and detailed-route counts and its
wall time, and runs `python -m hardcells.block` on the DEF.

| setting | value | reason |
|---|---|---|
| ADDITIONAL_LEFS, ADDITIONAL_GDS | `lef/hc_site.lef`, then every other `lef/*.lef`; `build/gds/*.gds` | the site must be known before the cells that name it |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | `lib/hardcells_tt_1p20V_27C.lib`, `lib/hardcells_ss_1p08V_125C.lib` | |
| ADDITIONAL_SITES | hc_dh | hc_dh rows from the core's bottom at a 7.56 um pitch |
| CORNERS | typ slow | OpenROAD reads each corner's Liberty and times both |
| LIB_FILES | the kit's typical Liberty and `build/block/synthesis/hardcells_tt_1p20V_27C.lib` | read by yosys only, see below |
| DONT_USE_CELLS | the platform's list and `hc_*` | yosys and the resizer use kit cells only |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | |
| TAPCELL_TCL | `block/tapcell.tcl` | hc_tap_dh at both ends of every hc_dh row |
| POST_PDN_TCL | `block/stripes.tcl` | placement blockage under each TopMetal1 stripe |
| PRE_FILLCELL_TCL | `block/fill.tcl` | hc_fill_dh before the kit fill |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | |
| OR_SEED | 42 | the detailed router's seed; no other step takes one |
| clock | 5 ns on clk, 1 ns input and output delay | `block/constraint.sdc` |

The platform's `pdn.tcl` is used unchanged. With hc_dh rows present, its Metal1 followpins
put VSS at 7.56 k um and VDD at 3.78 + 7.56 k um from the core's bottom, which is the
template's VSS, VDD, VSS order for every double-height cell.

Four steps of the flow needed help from us:

- Yosys reads every Liberty a second time as whiteboxes and stops with "Can't resolve wire
  name IQ in hc_celem_1", because the cell is stated as a statetable whose node IQ is Y's
  function. `make block` therefore writes a view of the typical Liberty without statetable
  groups and the functions that name their nodes (`python -m hardcells.views.synthesis`),
  and only synthesis reads it. With CORNERS set, the OpenROAD steps read the committed
  Liberty files, so timing sees the cell's arcs.
- `tapcell` mirrors the right-hand endcap about y (MY or R180). hc_tap_dh is symmetric and
  the template allows R0 and MX only, so `tapcell.tcl` gives each tap its row's orientation.
- `pdngen` drops a Via1 to TopVia1 stack on every followpin under each TopMetal1 stripe. It
  does so before placement, and nothing later compares the stacks with cell obstructions.
  On a VDD rail the stack's Metal2 shorted a Metal2 column of hc_dff_basic_1 that crosses the
  rail, and only `signoff` LVS found it. `stripes.tcl` therefore keeps placement out of each
  stripe's width plus the Metal2 space, on both nets. This costs about 8 % of the core's width.
- `filler_placement` fills the kit rows first and never uses hc_fill_dh. `fill.tcl` removes
  the blockages, which are no longer needed once the block is routed, and places hc_fill_dh
  on every free hc_dh site before the kit fill runs.

Every gap must be filled, under the stripes too. hc_dff_basic_1 has P+ diffusion 0.105 um
inside its left and right sides, and its pSD runs 0.07 um past them, so beside an empty gap
it fails pSD.c (0.18 um) by 5 nm. A run that left the blockages empty showed four such
errors in `signoff` routed DRC. The cell's own DRC in `signoff` passes, because there the
cell always has a neighbour.

## Checks

`hardcells/block.py` reads the routed DEF. It reads every Metal1 wire of the special nets
and holds it to the template: VSS at an even and VDD at an odd multiple of 3.78 um above the
core's bottom, 0.44 um wide, and a rail of the right net across the whole core at every such
height. It also holds every instance of a cell on the hc_dh site (from the LEF in `lef/`) to a
site of an hc_dh row, in R0 or MX. `tests/test_block.py` runs both on small cases in
`tests/cases/block` and on the routed block, where a copy of the DEF with one VDD and one VSS
rail swapped must fail. The tests fail when `build/block/6_final.def` is missing, so
`make check` runs `make block` first.

`signoff run signoff/hardcells.toml --only routed` runs the kit's DRC and LVS on the final
GDS and checks that the block uses every row cell of the library.

## Results

`make block` (hc_celem_1) on 2026-12-19, 4 threads, on the shared 8-core machine, then
`signoff run signoff/hardcells.toml --only routed -v`:

| figure | value |
|---|---|
| wall time of `make block` | 119 s |
| core | 64.80 by 60.48 um, 16 kit rows, 8 hc_dh rows |
| hc_dff_basic_1, hc_celem_1 | 16, 8 |
| hc_tap_dh, hc_fill_dh | 16, 597 |
| sg13g2_fill_1, sg13g2_fill_2 | 7, 40 |
| clock buffers from CTS | 5 |
| detailed-route violations | 0 |
| worst setup and hold slack, from the flow's final report | 3.30 ns (slow corner) and 0.21 ns (typ corner), at a 5 ns clock |
| `python -m hardcells.block` | 17 Metal1 rails, 637 double-height instances, 0 errors |
| `signoff --only routed` | uses of all four row cells pass, DRC passes, LVS passes (816 devices) |

The verdict of that `signoff` run was SIGNOFF FAIL, on one item only: the pending row
`hardcells:routed` is still listed although nothing under it fails. With the same settings,
`make block HC_CELEM=kit` took 158 s and gave 0 detailed-route violations, 0 errors from the
checks, and a clean DRC and LVS (852 devices) in `signoff`, with hc_celem_1 reported unused.

The block's timing, antennas and metal density are not judged by `signoff`, and we have not
checked them beyond the flow's own reports.
