# vardo12_agg8_1

The checker's module A: the (3, 3, 1, 1) aggregate-ones threshold circuit with k = 8 inputs
("Efficient Highly Testable Borden Code Checkers", section II.A, figure 2; section II.B,
relation (3) with m = 1, t = 2, f = 2), drawn in its single-threshold form. The paper's right side,
3*!O0 + 3*!O1 + 1 + !CLK_N, equals 8 - 3*O0 - 3*O1 - CLK_N, so the cell computes
Y = (A0+...+A7 + 3*O0 + 3*O1 + CLK_N >= 8) and makes the same decision, 7 units on against 8,
at every setting of O0, O1 and CLK_N.

| port | use |
|---|---|
| A0 to A7 | the code word's bits, one unit nfet each |
| O0, O1 | outputs of vardo12_th8m2_1 and vardo12_th8m5_1, three unit nfets each |
| CLK_N | one unit nfet; the block drives !clk into module A1 and clk into A2 |
| VBP | the load's gate, from vardo12_bias_1 |
| Y | high when A0+...+A7 + 3*O0 + 3*O1 + CLK_N >= 8 |

- Transistors: 15 unit nfets (0.42/0.15) on node F, one pfet load of 15.96 um on VBP in 14
  fingers, and the n-dominant inverter F to Y (pfet 0.42, nfet 1.26 in two fingers). 32 fingers
  in all.
- Ratioed: the load is 7.5 units, where a unit is the replica load of vardo12_bias_1 (2.14 um), the
  load that one input nfet balances at the reading inverter's threshold, centred by `make centre`
  at 15.96 um (7.46 units). The bias cell moves VBP
  with the corner so that the decision stays between 7 and 8 units. The window is measured over
  all 594 deciding words (doc/windows.md). Under local mismatch the cell misjudges deciding words
  at both corners (signoff/pending).
- Static current: 7 or 8 units are on for every code word, so the cell draws its load current in
  every state of the checker (doc/windows.md, "Static current").
- The paper's form with four switched static loads is kept as a schematic in
  benches/study/agg8_paper/ and measured as the baseline.
- Files: vardo12_agg8_1.spice (schematic, LVS source; `make centre` writes the load's W),
  vardo12_agg8_1.v (model; VBP carries no logic).
- Layout: 21 sites, placed by `make place CELL=vardo12_agg8_1 PLACE_FLAGS="--first-width 21
  --no-proof"` and routed from its `* vardo place` lines by `vardo layout`, not proved least.
  The load is folded into 14 fingers of 1.14 um (`* vardo fingers XP=14`), so that the band
  between the rows holds a gate contact for each row in every column and the load sits over the
  input nfets. In nine fingers of 1.785 um it took columns of its own, 26 sites. The paper's
  form was 16 sites.
