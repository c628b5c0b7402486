# vardo12_th8m2_1

The checker's module M_0: an m-ones threshold circuit with k = 8 inputs and m = 2, followed by
the inverter that gives O_0 ("Efficient Highly Testable Borden Code Checkers", section II.A,
figure 1; section III for the n-dominant inverters).

- Function: Y = !(A0+A1+A2+A3+A4+A5+A6+A7 >= 2).
- Transistors: 8 input nfets on node F, a pfet load with its gate on VGND, the n-dominant
  inverter t1/t2 (F to OUT), and the n-dominant inverter OUT to Y. 13 in all.
- Ratioed: F settles between the rails; the load's W sets the threshold (relation (1)).
- Files: vardo12_th8m2_1.spice (schematic, LVS source, seed sizing), vardo12_th8m2_1.v (model).
- Layout: 11 sites, placed by `make place` and routed from its `* vardo place` lines by
  `vardo layout`. The whole query at 10 sites is unsat, so 11 is the model's least. It was 12
  sites before jumpers and middle-track met1 came into the model.
