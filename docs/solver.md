# Layout solver

`vardo layout` draws a cell on a grid of gate columns. An nfet and a pfet in one column with one gate net share a poly line. Between two columns each row has a junction, which is a shared contacted diffusion (0.28 um from gate to gate), a shared series node with no contact (0.21 um, poly.2), a break with two contacts (0.80 um, difftap.3), an end, or nothing. The x of every column is an integer in 5 nm, the sum of the slot widths before it plus slack. The slot widths come from include/vardo/slots.hpp, which derives them from the rules in include/vardo/rules.hpp.

Routing uses li1 on the gate lines and the contact lines beside them, on tracks 1 to 10. met1 runs only on tracks 1 and 10. Each net has at most one li1 trunk and one met1 trunk, and every terminal reaches a trunk along its own line. Every signal pin has an access point of its own on a site centre of tracks 3 to 8, and a vertical track carries at most two of them.

## Search

- The placement query (columns, flips, shared diffusion) is solved first. Search-order constraints steer it towards most gates on one poly line, then the least total net span, then the fewest breaks. They are not rules, and the search drops them when they leave no placement.
- The routing query takes the placement's columns and chooses the flips, the sharing and the routing. When it answers unsat, those columns are refused and the next placement is tried, up to 8 placements a width. An exhausted count means not found, never unsat.
- The first layout is searched at a generous width (the row lower bound plus half of it plus two sites, then wider in the same steps, four widths at most). Where the staged search sends its full count of placements to routing at such a width and every one is refused, the whole query there gets its turn, because refused placements say nothing of the others. The descent then tries one site less at a time.
- Where the staged search finds nothing, the whole query at that width holds placement and routing in one problem. Its unsat proves the width above it least. Its sat continues the descent. Its unknown stops the descent, and the cell is "not proved". Once the staged search has missed a width, every narrower width goes straight to the whole query.
- A schematic line `* vardo proof` makes the proof required, and an unknown then fails the cell. The whole query has an rlimit of 4e9 where the proof is required and 2e8 elsewhere. Every other query has 2e8, and the search-order tightenings have 5e7.

## The ladder

The ladder is `make solver` with LADDER_JOBS=8, one z3 a cell, at commit d953fe3 (docs and signoff/pending edited, no code) on 2026-12-20 at 00:30 to 00:39 UTC, on this machine's 8 cores with a `make block` and a sign-off run beside it for the first two minutes. The z3 seconds are the wall time of the cell's z3 runs. The kit's cells are 2.72 um tall and ours 4.08 um, so the same sites hold 1.5 times the area.

| cell | devices | sites | proof | z3 s | placements routed | kit's nearest cell | its sites |
|---|---|---|---|---|---|---|---|
| ladder_inv | 2 | 3 | proved least | 9.4 | 5 | sky130_fd_sc_hd__inv_1 | 3 |
| ladder_nand2 | 4 | 3 | proved least | 4.3 | 5 | sky130_fd_sc_hd__nand2_1 | 3 |
| ladder_th4m2 | 7 | 8 | proved least | 52.7 | 12 | none of this function; sky130_fd_sc_hd__maj3_1 | 8 |
| ladder_aoi22 | 8 | 5 | proved least | 30.2 | 9 | sky130_fd_sc_hd__a22oi_1 | 6 |
| vardo12_th8m2_1 | 13 | 12 | proved least | 158.4 | 16 | none of this function | |
| ladder_agg8 | 16 | 14 | not proved | 283.2 | 12 | none of this function | |
| ladder_dfrtp | 26 | no layout up to 44 sites | | | 3 | sky130_fd_sc_hd__dfrtp_1 | 20 |
| ladder_tfrtp | 26 | no layout up to 44 sites | | | 4 | no toggle flop; sky130_fd_sc_hd__dfrtp_1 | 20 |

The sum of z3 seconds over the six cells with a result is 538 s, and the whole target took 547 s of wall time, most of it in the two flops that found nothing.

- No cell that was laid out is wider in sites than the kit's nearest cell. ladder_th4m2 equals maj3_1, and ladder_aoi22 is one site narrower than a22oi_1.
- vardo12_th8m2_1 is 12 sites, one site wider than the 11 of the first model, whose cell did not route in a block. Under the routability rules above, the whole query at 11 sites answered unsat.
- ladder_agg8 is 14 sites, against 12 from the first model after 21 minutes with no rlimit. The staged search found nothing at 13 sites, and the whole query there, at its rlimit of 2e8, answered unknown.
- ladder_th4m2 is 8 sites, against 6 from the first model. The whole query at 7 sites answered unsat, so no 7-site layout exists under the present rules. Which rule costs the two sites was not traced.

## The flops

Both flops failed to give a first layout within the counts. Each placement query with 26 fingers takes z3 one to three minutes at 20 sites and often ends unknown at its rlimit, and the few placements that reached routing (3 and 4) were refuted. In a transmission-gate flop the clock nets drive gates across the whole cell, while every inverter output is a li1 wall from the n row to the p row. li1 cannot cross li1, a gate reaches met1 only where a row leaves a line free, and met1 runs only on tracks 1 and 10, so the clock finds no path across the walls. The plan's remedy for the search, each latch a placement group of its own, is not built. A routing remedy would need poly or a second li1 trunk for gate nets, or met1 on more tracks. vardo12_tfrtp_1 is therefore not drawn, and signoff/pending keeps the rows plan:study:solver and plan:cell:vardo12_tfrtp_1.

The unit test of a flop that meets an unknown below its best width uses ladder_dfrtp. It fails because there is no best width, and it stays in as a listed miss ([!mayfail] in tests/unit/test_layout.cpp).
