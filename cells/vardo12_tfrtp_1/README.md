# vardo12_tfrtp_1

The checker's clk divider: a static master-slave toggle flop whose Q toggles on each rising edge
of CLK and is cleared while RESET_B is low. The double-output checker takes clk at half the input
rate from this flop ("Efficient Highly Testable Borden Code Checkers", section II.C), and the block
feeds clk and !clk to the CLK_N pins of its two aggregate modules.

| port | use |
|---|---|
| CLK | clock; Q toggles on its rising edge |
| RESET_B | asynchronous clear, active low; Q is low while it is low, in either clock phase |
| Q | the divided clock, low after reset |

The master latch is transparent while CLK is low and the slave latch while CLK is high. The
toggle feedback is taken from the slave latch. The master's input gate samples s1, the slave's
storage node (Q_N). Before the rise m1 holds !Q and m2 holds Q, and at the rise the slave passes
m2 onto s1, so s1 and Q both invert. RESET_B is an input of one NAND in each latch,
which drives m2 and sf high. s1 is then high through the slave's forward gate while CLK is high
and through its feedback gate while CLK is low.

- Transistors: 26, each one finger. The clock group holds the inverters CLK to clkn and clkn to
  clkp (nfet 0.42, pfet 0.64). The master holds its input gate, the NAND with RESET_B (nfets 0.42
  in series, pfets 0.64), its feedback inverter and its feedback gate. The slave holds its input
  gate, its forward inverter (0.42/0.64), the NAND with RESET_B and its feedback gate. The output
  inverter is nfet 0.65 and pfet 1.0, the output stage of sky130_fd_sc_hd__dfrtp_1. Gates and
  feedback stages are at 0.42.
- Files: vardo12_tfrtp_1.spice (schematic, LVS source, placement groups and the committed
  placement), vardo12_tfrtp_1.v (model; Q is unknown until the first reset).
- Layout: 28 sites (12.88 um), four placement groups (clock, master, slave, output) placed left
  to right. `make place CELL=vardo12_tfrtp_1 PLACE_FLAGS="--first-width 28 --no-proof"` (commit
  8b8a539, 2026-12-20, 9 min) routed a placement at 28 sites and found none at 27 (4 placements
  tried in all), and it wrote the same `* vardo place` lines that the ladder's ladder_tfrtp has.
  `vardo layout` routes them in about 25 s of z3. The width is not proved least, and no proof
  is required of a flop. sky130_fd_sc_hd__dfrtp_1, the kit's nearest cell (the kit has no toggle
  flop), is 20 of its own 0.46 um sites on 2.72 um rows, 25.0 um2 against our 52.6 um2.
- Schematic study: with 5 fF on Q, CLK-to-Q is 193 ps (Q rising) and 201 ps (Q falling) at
  tt_025C_1v80 and 297 and 309 ps at ss_100C_1v60. RESET_B's fall clears Q in 251 and 382 ps.
  These come from `sh benches/study/tfrtp_toggle.sh PROCESS TEMP VDD` at commit 0d1278c
  (2026-12-20, 22:02 UTC), which runs reset and ten CLK rises, two of them under reset.
