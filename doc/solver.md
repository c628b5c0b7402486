# Layout solver

`vardo layout` draws a cell on a grid of gate columns. An nfet and a pfet in one column with one gate net share a poly line. Between two columns each row has a junction, which is a shared contacted diffusion (0.28 um from gate to gate), a shared series node with no contact (0.21 um, poly.2), a break with two contacts (0.80 um, difftap.3), an end, or nothing. The x of every column is an integer in 5 nm, the sum of the slot widths before it plus slack. The slot widths come from include/vardo/slots.hpp, which derives them from the rules in include/vardo/rules.hpp.

Routing uses li1 on the gate lines and the contact lines beside them, on tracks 1 to 10. met1 runs only on tracks 1 and 10. Each net has at most one li1 trunk and one met1 trunk, and every terminal reaches a trunk along its own line. Every signal pin has an access point of its own on a site centre of tracks 3 to 8, and a vertical track carries at most two of them.

## Search

- The placement query (columns, flips, shared diffusion) is solved first. Search-order constraints steer it towards most gates on one poly line, then the least total net span, then the fewest breaks. They are not rules, and the search drops them when they leave no placement.
- The routing query takes the placement's columns and chooses the flips, the sharing and the routing. When it answers unsat, those columns are refused and the next placement is tried, up to 8 placements a width. An exhausted count means not found, never unsat.
- The first layout is searched at a generous width (the row lower bound plus half of it plus two sites, then wider in the same steps, four widths at most). Where the staged search sends its full count of placements to routing at such a width and every one is refused, the whole query there gets its turn, because refused placements say nothing of the others. The descent then tries one site less at a time.
- Where the staged search finds nothing, the whole query at that width holds placement and routing in one problem. Its unsat proves the width above it least. Its sat continues the descent. Its unknown stops the descent, and the cell is "not proved". Once the whole query has given a layout, at a first width or in the descent, every narrower width goes straight to it.
- Schematic lines `* vardo group NAME DEVICE ...` make placement groups, which are placed left to right in the order of their lines, every finger of one group before every finger of the next.
- A schematic line `* vardo proof` makes the proof required, and an unknown then fails the cell. The whole query has an rlimit of 4e9 where the proof is required and 2e8 elsewhere. Every other query has 2e8, and the search-order tightenings have 5e7.

## The ladder

The ladder is `make solver` with LADDER_JOBS=8, one z3 a cell, at commit ec09621 on 2026-12-20 at 10:06 to 10:15 UTC, on this machine's 8 cores with one other z3 run beside it. The z3 seconds are the wall time of the cell's z3 runs. The kit's cells are 2.72 um tall and ours 4.08 um, so the same sites hold 1.5 times the area.

| cell | devices | sites | proof | z3 s | placements routed | kit's nearest cell | its sites |
|---|---|---|---|---|---|---|---|
| ladder_inv | 2 | 3 | proved least | 8.4 | 5 | sky130_fd_sc_hd__inv_1 | 3 |
| ladder_nand2 | 4 | 3 | proved least | 4.1 | 5 | sky130_fd_sc_hd__nand2_1 | 3 |
| ladder_th4m2 | 7 | 8 | proved least | 32.6 | 12 | none of this function; sky130_fd_sc_hd__maj3_1 | 8 |
| ladder_aoi22 | 8 | 5 | proved least | 23.8 | 9 | sky130_fd_sc_hd__a22oi_1 | 6 |
| vardo12_th8m2_1 | 13 | 12 | proved least | 141.5 | 16 | none of this function | |
| ladder_agg8 | 16 | 14 | not proved | 259.7 | 12 | none of this function | |
| ladder_dfrtp | 26 | no layout up to 44 sites | | | 3 | sky130_fd_sc_hd__dfrtp_1 | 20 |
| ladder_tfrtp | 26 | no layout up to 44 sites | | | 4 | no toggle flop; sky130_fd_sc_hd__dfrtp_1 | 20 |

The sum of z3 seconds over the six cells with a result is 470 s, and the whole target took 546 s of wall time, most of it in the two flops that found nothing. The widths and proof states are those of the run at commit d953fe3, before the search changes of this issue, whose z3 sum was 538 s.

- No cell that was laid out is wider in sites than the kit's nearest cell. ladder_th4m2 equals maj3_1, and ladder_aoi22 is one site narrower than a22oi_1.
- vardo12_th8m2_1 is 12 sites, one site wider than the 11 of the first model, whose cell did not route in a block. Under the routability rules above, the whole query at 11 sites answered unsat.
- ladder_agg8 is 14 sites, against 12 from the first model after 21 minutes with no rlimit. The staged search found nothing at 13 sites, and the whole query there, at its rlimit of 2e8, answered unknown.
- ladder_th4m2 is 8 sites, against 6 from the first model. The whole query at 7 sites answered unsat, so no 7-site layout exists under the present rules. Which rule costs the two sites was not traced.
- The flops never send the full count of placements to routing at a width, because their placement queries end unknown first, so the whole query is not tried for them.
- vardo12_bias_1 (11 fingers, not in the ladder) is the cell that needs the whole query: the staged search refuses all 8 placements at each first width, and the whole query finds its first layout (23 sites, `make` of commit 30ef918).

## The flops

Neither flop gives a first layout within the counts. Each placement query with 26 fingers takes z3 one to three minutes at 20 sites and often ends unknown at its rlimit, and the few placements that reach routing are refuted.

Two further runs, outside the ladder, tried the remedies at hand.

- The whole query of ladder_dfrtp at 30 sites, written by build_model of commit 32f96d4 and run by .venv/bin/z3 with the proof rlimit of 4e9, ended unknown after 28.5 minutes (2026-12-20, 07:40 to 08:08 UTC). At 20 sites and the rlimit of 2e8 it ended unknown after 111 s.
- The plan's remedy for the search, each latch a placement group of its own, is now a schematic line (`* vardo group`). ladder_dfrtp with four groups (the clock inverters, the master latch, the slave latch and the output inverter) and `vardo layout` of commit de20f9c sent 14 placements to routing, every one refused, and found no layout up to 44 sites in 26 minutes (2026-12-20, 08:43 to 09:09 UTC). The whole query at 20 sites ended unknown.

The refusals have a cause in the routing rules rather than in the search. In a transmission-gate flop every net with diffusion in both rows (m1, m2, mf, s1, s2, sf, Q, D, and the clock inverters' outputs) is a li1 wall from track 1 to track 10. li1 cannot cross li1, and a gate reaches met1 only where both contact lines beside its gate line are free in the row that it crosses, which a transmission gate's nfet or pfet never leaves. met1 runs only on tracks 1 and 10. The clock nets and RESET_B drive gates on both sides of several walls, so they need either poly that crosses under the walls between the gate lines of split columns, or met1 on a middle track. The kit's sky130_fd_sc_hd__dfrtp_1 takes RESET_B across the cell on met1 at y = 0.78 to 0.92 um, in the middle of its rows. Poly crossings are within the plan's routing rules ("Internal routing is li1 and poly"), but the model routes gates only through a pad on their own line or in a break beside it, and it has no poly path between columns. vardo12_tfrtp_1 is therefore not drawn, and signoff/pending keeps the rows plan:study:solver and plan:cell:vardo12_tfrtp_1.

The unit test of a flop that meets an unknown below its best width uses ladder_dfrtp. It fails because there is no best width, and it stays in as a listed miss ([!mayfail] in tests/unit/test_layout.cpp).
