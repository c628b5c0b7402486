# vardo12_th8m5_1

The checker's module M_1: an m-ones threshold circuit with k = 8 inputs and m = 5, followed by
the inverter that gives O_1 ("Efficient Highly Testable Borden Code Checkers", section II.A,
figure 1; section III for the n-dominant inverters).

| port | use |
|---|---|
| A0 to A7 | inputs, on the input nfets |
| VBP | the load's gate, from vardo12_bias_1 |
| Y | low when five or more inputs are high |

- Transistors: 8 input nfets on node F, a pfet load with its gate on VBP (six fingers), the
  n-dominant inverter t1/t2 (F to OUT, pfet 0.42, nfet 1.26 in two fingers), and the n-dominant
  inverter OUT to Y. 19 fingers in all.
- Ratioed: the load's W sets the threshold (relation (1)). With its gate on VGND the windows of
  tt_025C_1v80 and ss_100C_1v60 do not overlap at minimum L (doc/windows.md). On VBP the load
  follows the input nfets over the corners, because vardo12_bias_1 holds a replica of the same
  ratio at the threshold of a reading inverter of the same sizes as t1/t2. Under local mismatch
  the cell misjudges deciding words at both corners (signoff/pending).
- The load is 4.5 inputs' worth of the replica's ratio, 4.5 x 2.14 um, on its fingers' grid.
- Files: vardo12_th8m5_1.spice (schematic, LVS source; `make centre` writes the load's W),
  vardo12_th8m5_1.v (model; VBP carries no logic).
- Layout: 18 sites, placed by `make place` and routed from its `* vardo place` lines by
  `vardo layout`, not proved least. In `make place` the whole query at 17 sites ended unknown at
  2e8, so the schematic does not carry `* vardo proof`. It was 20 sites before jumpers and
  middle-track met1 came into the model, and the static cell was 15.
