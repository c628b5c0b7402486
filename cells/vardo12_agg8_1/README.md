# vardo12_agg8_1

The checker's module A: a (3, 3, 1, 1) aggregate-ones threshold circuit with k = 8 inputs, read by
one n-dominant inverter ("Efficient Highly Testable Borden Code Checkers", section II.A, figure 2;
section II.B, relation (3) with m = 1, t = 2, f = 2).

| port | use |
|---|---|
| A0 to A7 | the code word's bits, on the input nfets |
| O1, O0 | outputs of vardo12_th8m5_1 and vardo12_th8m2_1, on the loads of weight 3 |
| CLK_N | on the load of weight 1 that the clock switches |
| Y | high when A0+...+A7 >= 3*!O0 + 3*!O1 + 1 + !CLK_N |

- Transistors: 8 input nfets on node F, the loads p_O1 and p_O0 (two fingers each), p_m (gate on
  VGND) and p_clk, and the inverter F to Y. 16 fingers in all.
- Ratioed: one unit of load must lose to AW input nfets and win against AW - 1 of them at every
  setting of O0, O1 and CLK_N. The loads are static (the paper's baseline), so their window
  moves with the corner, and tt and ss have no common window. Loads on VBP need a switch in
  series and about 51 um of pfet; that cell holds the seven corners run at schematic level and is not
  drawn (doc/windows.md).
- Files: vardo12_agg8_1.spice (schematic, LVS source; `make centre` scales the four loads
  together), vardo12_agg8_1.v (model).
- Layout: 16 sites, placed by `make place` and routed from its `* vardo place` lines by
  `vardo layout`, not proved least. It was 18 sites before jumpers and middle-track met1 came
  into the model.
