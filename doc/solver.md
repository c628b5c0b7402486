# Layout solver

`vardo place` searches a cell's layout on a grid of gate columns. An nfet and a pfet in one column with one gate net share a poly line. Between two columns each row has a junction, which is a shared contacted diffusion (0.28 um from gate to gate), a shared series node with no contact (0.21 um, poly.2), a break with two contacts (0.80 um, difftap.3), an end, or nothing. The x of every column is an integer in 5 nm, the sum of the slot widths before it plus slack. The slot widths come from include/vardo/slots.hpp, which derives them from the rules in include/vardo/rules.hpp.

## Routing resources

Each net has at most one li1 trunk and one met1 trunk, and every terminal reaches a trunk along its own line. li1 runs on the gate lines and the contact lines beside them, on tracks 1 to 10. A net with diffusion in both rows of one contact line therefore walls off the band there, and two further resources cross such walls.

- Poly jumpers. A gate joins the gate of the next column in poly across the band, under the li1 of other nets. There is at most one jumper a junction and none across a series slot. A jumper lies on the end track of each line that it joins, where the other row's line end already keeps poly.2, and a shared poly line takes it on any track of the band. Its edges keep poly.4 to the diffusion of both columns. The joined gates share one polycont, so a gate without one reaches it through a jumper.
- met1 on any track from 1 to 10. mcons on neighbouring tracks, and met1 pads of two nets on one track, keep 0.43 um apart in x (m1.2 between the 0.29 um pads, which also holds ct.2). The router's access pad keeps 0.445 um in x from the cell's met1 on its own track and from an mcon's pad on the next track, which is half the access pad, m1.2 and half an mcon's pad. Magic writes the cell's met1 as OBS in the LEF.

Every signal pin has an access point of its own on a site centre of tracks 3 to 8, and a vertical track carries at most two of them. The realiser draws every line end with its pad of poly, with or without a polycont, as the model counts it.

## Design time and build

The search runs at design time only. `make place CELL=NAME` runs `vardo place`, which searches within the counts below and writes the kept placement into the schematic as `* vardo place` lines: the width, and for each row its fingers left to right with their flips and the sharing of each junction. It then builds the cell from those lines as `make` does, so the search's .mag and the build's are the same file.

`make`, and so CI, runs `vardo layout`, which routes the committed placement at the committed width in one query. Only the pads, jogs, jumpers and wires are chosen there. Where `* vardo proof` stands, the whole query at one site less follows, and anything but unsat fails the cell. A committed placement that no longer routes, or a cell with devices and no place lines, fails the build with the cell's name, and `make place` is then run for it.

## Search

- The placement query (columns, flips, shared diffusion) is solved first. Search-order constraints steer it towards most gates on one poly line, then the least total net span, then the fewest breaks. They are not rules, and the search drops them when they leave no placement.
- The routing query takes the placement's columns and chooses the flips, the sharing and the routing. When it answers unsat, those columns are refused and the next placement is tried, up to 8 placements a width. An exhausted count means not found, never unsat.
- The first layout is searched at a generous width (the row lower bound plus half of it plus two sites, then wider in the same steps, four widths at most). Where the staged search sends its full count of placements to routing at such a width and every one is refused, the whole query there gets its turn, because refused placements say nothing of the others. The descent then tries one site less at a time.
- Where the staged search finds nothing, the whole query at that width holds placement and routing in one problem. Its unsat proves the width above it least. Its sat continues the descent. Its unknown stops the descent, and the cell is "not proved". Once the whole query has given a layout, at a first width or in the descent, every narrower width goes straight to it.
- Schematic lines `* vardo group NAME DEVICE ...` make placement groups, which are placed left to right in the order of their lines, every finger of one group before every finger of the next.
- A schematic line `* vardo proof` makes the proof required, and an unknown then fails the cell.

| query | rlimit |
|---|---|
| search-order tightening of a placement | 5e7 |
| placement | 2e8 |
| routing of one placement, in the search and in the build | 2e9 |
| whole query, proof required | 4e9 |
| whole query, elsewhere | 2e8 |

The routing rlimit was 2e8 until the jumpers and middle-track met1 came in. With them, the routing query of ladder_dfrtp with its latch groups at 28 sites (26 fingers, 8.0 MB of SMT-LIB2) ended unknown at 2e8 and answered sat in 143 s at 4e9 (`.venv/bin/z3` on the query written by `vardo layout` of commit 7c42241, 2026-12-20). We raised it to 2e9 for every routing query.

## The ladder

The ladder is `make solver` with LADDER_JOBS=8, one z3 a cell, on the tree of commit 25ffec6, on 2026-12-20 from 17:46 UTC, on this machine's 8 cores. Other runs shared the cores: a `signoff run` of stage core, one run of .ci/run and a [search] unit test. The z3 seconds are the wall time of the cell's z3 runs in `vardo place`, which end with the build from the lines that it wrote. The build seconds are those of `vardo layout` from the committed lines alone, the figure that CI pays for a cell. The kit's cells are 2.72 um tall and ours 4.08 um, so the same sites hold 1.5 times the area.

| cell | devices | sites | proof | z3 s | placements routed | build s | kit's nearest cell | its sites |
|---|---|---|---|---|---|---|---|---|
| ladder_inv | 2 | 3 | proved least | 5.1 | 1 | 1.2 | sky130_fd_sc_hd__inv_1 | 3 |
| ladder_nand2 | 4 | 3 | proved least | 10.6 | 5 | 0.5 | sky130_fd_sc_hd__nand2_1 | 3 |
| ladder_th4m2 | 7 | 7 | proved least | 122.2 | 18 | 18.2 | none of this function; sky130_fd_sc_hd__maj3_1 | 8 |
| ladder_aoi22 | 8 | 5 | proved least | 47.5 | 8 | 2.0 | sky130_fd_sc_hd__a22oi_1 | 6 |
| vardo12_th8m2_1 | 13 | 11 | proved least | 454.9 | 15 | 37.7 | none of this function | |
| ladder_agg8 | 16 | 13 | not proved | 720.5 | 15 | 23.5 | none of this function | |
| ladder_dfrtp | 26 | 28 | not proved | 1269.5 | 6 | 64.7 | sky130_fd_sc_hd__dfrtp_1 | 20 |
| ladder_tfrtp | 26 | 28 | not proved | 3788.8 | 12 | 28.6 | no toggle flop; sky130_fd_sc_hd__dfrtp_1 | 20 |

The whole target took 3828 s of wall time (17:46 to 18:50 UTC), most of it in ladder_tfrtp, and the z3 seconds add up to 6419 s. build/ladder/solver.txt names commit 51c5758-dirty, the head when the run ended. The binary and the Makefile were those of 25ffec6, and the commits between changed comments, tests and docs only. ladder_inv, ladder_th4m2 and vardo12_th8m2_1 carry `* vardo proof`, so their build runs the whole query at one site less as well. The ladder's proof column is the search's. ladder_nand2 and ladder_aoi22 were proved by the search but carry no `* vardo proof`, so their build does not run the proof.

- ladder_th4m2 is 7 sites and vardo12_th8m2_1 11, one site narrower than under the rules before jumpers and middle-track met1, and both are proved least. ladder_agg8 is 13 sites, one narrower, and not proved.
- No cell but the flops is wider in sites than the kit's nearest cell. ladder_th4m2 is one site narrower than maj3_1, and ladder_aoi22 one narrower than a22oi_1.
- The drawn cells were placed again under the new rules (`vardo place` of commit 1d54dfe, one process a cell side by side, 2026-12-20 17:07 to 17:31 UTC, lines committed in f86ce98): vardo12_th8m2_1 went from 12 to 11 sites and stays proved least, vardo12_th8m5_1 from 20 to 18, vardo12_agg8_1 from 18 to 16 and vardo12_bias_1 from 23 to 14. None of the last three is proved. The build of commit 25ffec6, which holds every jumper to a pad track, routes the same placements at the same widths. Their committed routing queries use two to four jumpers each and put met1 on middle tracks (z3 -model on each build query).

The unit tests that search ran as `ctest --test-dir build/cmake -L search -j4`, the command of `make test-search`, on commit 9133c33 (2026-12-20, 19:20 to 19:28 UTC, beside a run of .ci/run): 6 of 6 passed in 491 s. The longest were th8m2 proved least (465 s) and the ladder D flop that meets an unknown below its best width (481 s).

Listed misses of the unit tests (Catch2 [!mayfail]):

- "layout: th8m2's placement query alone is sat one site below its committed width" (R16). The placement query at 10 sites is unsat, because th8m2's 11 sites are now set by placement alone. The whole query still proves 11 least, which the build checks on every run.

## The flops

Both ladder flops carry four placement groups (`* vardo group`): the clock inverters, the master latch, the slave latch and the output inverter. Both now get a layout within the counts.

- ladder_dfrtp is 28 sites, not proved. At its first width of 20 sites one placement was refused and the next placement query gave none, and at 28 sites the first placement sent routed.
- ladder_tfrtp is 28 sites, not proved. The search-order tightenings of its placement at 20 sites took about 45 minutes within their counts, then 8 placements there were refused, and the whole query at 20 sites gave no layout. At 28 sites the first placement routed. At 27 sites three placements were refused before a placement query ended unknown, and the whole query ended unknown.
- The build from the committed lines takes 65 s for ladder_dfrtp and 29 s for ladder_tfrtp, against 21 and 63 minutes of search.

Breaks set the flops' width. ladder_dfrtp's committed placement has 13 columns, with 9 breaks in the n row and 8 in the p row, and each break costs 0.52 um more than a shared contact. At 27 sites four placements reached routing and were refused, the fifth placement query ended unknown, and the whole query there (95 MB of SMT-LIB2) ended unknown at its rlimit of 2e8 after about 6 minutes. The first layout is therefore not proved least, and sky130_fd_sc_hd__dfrtp_1 is 20 sites of a lower row, so the ladder's D flop takes 2.1 times its area. A narrower flop is the work of vardo12_tfrtp_1 (issue 16).

Before the jumpers and middle-track met1, neither flop got a layout up to 44 sites, with or without groups, because the clock and reset nets could not cross the li1 walls of nets with diffusion in both rows. The test of a flop that meets an unknown below its best width (ladder_dfrtp, a [search] case) was a listed miss for that reason. It now keeps the 28-site first layout, not proved, and passes (`vardo_tests` built from the tree of commit 25ffec6, 2026-12-20 18:14 to 18:27 UTC, beside other runs).
