# vardo12_th8m5_1

The checker's module M_1: an m-ones threshold circuit with k = 8 inputs and m = 5, followed by
the inverter that gives O_1 ("Efficient Highly Testable Borden Code Checkers", section II.A,
figure 1; section III for the n-dominant inverters).

- Function: Y = !(A0+A1+A2+A3+A4+A5+A6+A7 >= 5).
- Transistors: 8 input nfets on node F, a pfet load with its gate on VGND (three fingers), the
  n-dominant inverter t1/t2 (F to OUT), and the n-dominant inverter OUT to Y. 15 fingers in all.
- Ratioed: the load's W sets the threshold (relation (1)). At minimum L the windows of
  tt_025C_1v80 and ss_100C_1v60 do not overlap, so the drawn load sits in the middle of the gap
  and the row th8m5_window stays pending (docs/windows.md).
- Files: vardo12_th8m5_1.spice (schematic, LVS source; `make centre` writes the load's W),
  vardo12_th8m5_1.v (model).
- Layout: drawn by `vardo layout vardo12_th8m5_1` at 15 sites, not proved least. The whole
  query at 14 sites ended unknown at the proof rlimit of 4e9 after 25 minutes, so the schematic
  does not carry the `* vardo proof` line, and signoff/pending keeps the proof open.
