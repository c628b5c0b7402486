# Routed block of stage core

The stage core coverage block is the dense block that shows the stage A cells route. Its netlist is flow/core_coverage.v. flow/pnr.tcl places and routes it with OpenROAD, and flow/gds.py merges the routed DEF with the cells' GDS in KLayout. `make block` runs both and writes build/block/core_coverage/final.odb, final.def and final.gds, which the [routed] table of signoff/core.toml names.

## The block

The block holds six vardo12_th8m2_1 (th0 to th5) and six vardo12_th8m5_1 (th6 to th11) in a chain, and two vardo12_agg8_1 (ag0, ag1) that read the code word and take O0 and O1 from the chain. vardo12_tfrtp_1 (div0) divides the input clk, with rst_n on its RESET_B, and drives CLK_N of ag0. ag1 takes CLK_N from the chain. From th3 on, each cell reads the outputs of the three cells before it on A0 to A2 and five of the eight block inputs x[7:0] on A3 to A7. th0 to th2 take block inputs where the chain has no earlier cell, so every input pin is used. The output of th11 is the block output y. vardo12_bias_1 (bias0) drives the net vbp, the load gate of th6 to th11, ag0 and ag1. The taps are not in the netlist, because the flow inserts them.

| item | value |
|---|---|
| die | 42.32 x 24.48 um |
| core | 37.72 x 16.32 um, 4 rows of 82 vardo12_site |
| cells | 6 vardo12_th8m2_1, 6 vardo12_th8m5_1, 2 vardo12_agg8_1, 1 vardo12_bias_1 and 1 vardo12_tfrtp_1, 258 sites |
| taps from tapcell | 14 vardo12_tap_1 |
| taps as fill | 56 vardo12_tap_1 |
| placement density, cells only | 78.7% |
| placement density, cells and taps | 82.9% |
| largest step between taps in a row | 65 sites |
| signal nets | 26 |

The floorplan is set in flow/flow.mk (core_coverage_SITES and core_coverage_ROWS). Each row of 82 sites holds three to five cells of 11, 14, 18, 21 and 28 sites between its taps. The rows were 84 sites long until the routing rules of issue 14 made every cell narrower, and then 76. The single-threshold vardo12_agg8_1 is 21 sites where the paper's form was 16, and at 76 sites a row detailed placement left one cell without a legal site (`make block` at commit 352f8d1, 2026-12-20). 78 sites routed with no violation. vardo12_tfrtp_1 adds 28 sites, and at 80 sites a row one cell had no legal site, while 82 route with no violation (`make block` on the tree of issue 16, 2026-12-20). A wider cell or a new cell needs a new floorplan.

## Flow

Every number below is a fixed setting at the top of flow/pnr.tcl or in flow/flow.mk. Limits are counts and the seeds are fixed.

- Library. The kit's technology LEF sky130_fd_sc_hd__nom.tlef supplies the layers and vias only. Its site unithd is not used. The site is views/lef/vardo12_site.lef and the cells are build/lef of the cells in CELLS.
- Floorplan. The core starts 5 sites and one row from the die origin, so every row lies on the block's tracks whether it is flipped or not.
- Taps. tapcell places vardo12_tap_1 at the derived pitch of 65 sites (tmpl::tap_pitch_sites). It sets taps twice its distance apart in the inner rows (its distance apart in the first and last row) and staggers neighbouring rows, so it is given half the pitch. Each row end also gets a tap, because a staggered row would otherwise run a whole pitch before its first tap. The largest step in the table above is the row with no inner tap.
- Power. met1 followpins (0.48 um) lie on the cells' rails. met4 straps 1.60 um wide alternate VGND and VPWR 5.52 um apart (pitch 11.04 um, offset 2.76 um) and carry the block's supply pins. Vias join met1 to met4 where they cross.
- Placement. place_pins puts the signal pins on met2 at the top and bottom edges and on met3 at the sides. Global placement uses an 8 x 8 bin grid and a target density of 0.9 (or the block's own utilisation if that is higher), and detailed placement follows. The gaps are then filled with vardo12_tap_1, because vardo12_fill_1 does not exist yet.
- Routing. Global routing runs at most 50 congestion iterations. Detailed routing runs iterations 0 to 19 at most, with seed 42 and 3 threads.

The routing tracks follow the template. The cells' horizontal tracks lie at y = 0.17 + 0.34 j in every row, and their vertical li1 tracks and pin access points lie on site centres.

| layer | direction | x offset, pitch (um) | y offset, pitch (um) |
|---|---|---|---|
| li1 | vertical | 0.23, 0.46 | 0.17, 0.34 |
| met1 | horizontal | 0.23, 0.46 | 0.17, 0.34 |
| met2 | vertical | 0.23, 0.46 | 0.17, 0.34 |
| met3 | horizontal | 0.34, 0.68 | 0.34, 0.68 |
| met4 | vertical | 0.46, 0.92 | 0.46, 0.92 |
| met5 | horizontal | 1.70, 3.40 | 1.70, 3.40 |

The preferred pitches and offsets are those of the technology LEF. The met1 and met2 tracks across their preferred direction are put on site centres and on the horizontal tracks, where the access points and the vias between them lie.

Signals are routed on met1 to met4, and li1 is not a routing layer. The cells' pins are li1 and the router reaches them through an mcon and a via1 at an access point. The trial of issue 9 found an access point for every pin, and its runs with li1 open to the router were no better than without. li1 inside a cell is also dense, and keeping it for the cells leaves every li1 shape in the block the cell's own. met5 is left free.

## Results

The run:

- Command: `make block core_coverage_SITES=76`, then `signoff run signoff/vardo12.toml -D stage=core --only routed`. flow/flow.mk sets 76 from this run on.
- Commit: 25ffec6 (vardo12_th8m2_1 at 11 sites, vardo12_th8m5_1 at 18 with its load on VBP, vardo12_agg8_1 at 16, vardo12_bias_1 at 14, each routed from its committed placement). Date: 2026-12-20, about 17:55 UTC. Machine: 8 cores, and OpenROAD on 3 threads.

The detailed router reached zero violations in its fourth iteration.

| iteration | violations |
|---|---|
| 0 | 19 |
| 1 | 18 |
| 2 | 31 |
| 3 | 0 |

The routed wire is 1002 um long with 348 vias, and no li1 is used by the router.

The wall time of each step is from build/block/core_coverage/steps.txt.

| step | seconds |
|---|---|
| read (LEF, netlist, link) | 0.012 |
| floorplan and tracks | 0.002 |
| taps | 0.001 |
| power grid | 0.006 |
| placement and fill | 0.039 |
| global routing | 0.165 |
| detailed routing | 13.5 |
| write ODB and DEF | 0.006 |

signoff's routed check passed all eight items: every row cell is used as now drawn, the block's LVS matches, and Magic and the kit's KLayout deck find no DRC violation. signoff notes that the block's timing, antennas and density are not checked there.

Earlier blocks also routed to zero violations: the same cells in 4 rows of 84 sites at commit 30ef918, drawn before issue 14 at 12, 20, 18 and 23 sites (fourth iteration, 1148 um of wire, 327 vias), the issue 14 cells in the same 84-site rows at commit 25ffec6 (fourth iteration, 1063 um, 351 vias), twelve vardo12_th8m2_1 in 4 rows of 50 sites at commit d953fe3 (fourth iteration, 621 um of wire, 234 vias), six vardo12_th8m2_1 with six vardo12_th8m5_1 in 4 rows of 57 sites at commit e683c83 (fourth iteration, 699 um, 252 vias), and the same with two vardo12_agg8_1 in 4 rows of 67 sites at commit c7b8d27 (fifth iteration, 789 um, 289 vias).

## Tests of the flow

flow/test_flow.py tests the flow's own code, not what signoff judges. It runs under ctest as "flow: flow/test_flow.py" and as `make flow-test`, in about 8 s. Its inputs are in tests/cases/flow. So that the site counts do not move when a library cell is redrawn, the placement cases use flowtest_wide_1, an abstract of 11 sites with no layout, beside vardo12_tap_1.

- pnr.tcl fails with a message that names the cause for a cell without LEF, for a row one site short of its cells and taps, for cells that fit by count but not between the taps, and for a garbled or missing netlist or setting. A row filled exactly is placed, and a small block is routed to zero violations.
- The reader of the router's log returns every iteration and its count, skipped iterations and tile flows included. It refuses a count before the first iteration, a missing or second count, iterations out of order, a count that is not a whole number and an empty log.
- gds.py merges a placed and a routed DEF with one GDS per cell. It fails on a placed cell without GDS, a garbled or missing DEF, a garbled GDS, a GDS with two top cells and a cell found in two GDS files.
