# vardo12_bias_1

The corner-tracking bias of the ratioed cells. It sets VBP, the gate of every biased load in a
block, so that one input nfet on against one unit load sits at the threshold of the cells'
reading inverter at every corner. One cell serves a block.

| port | use |
|---|---|
| VBP | output, the gate of the biased loads; analog, never driven to a rail in normal operation |
| VGND, VNB, VPB, VPWR | supplies and wells |

- Replica: one input nfet (0.42/0.15, gate on VPWR) against a pfet load of 2.14/0.15 on VBP.
  That load is the unit of every biased cell, the load that one input balances at the reading
  inverter's threshold. A cell that decides between m - 1 and m inputs on draws m - 0.5 units
  (vardo12_th8m5_1 4.5, vardo12_agg8_1 7.5), which a unit test derives from this schematic.
- Reference: VM, the threshold of the reading inverter (pfet 0.42, nfet 1.26), from a copy of
  that inverter with its input on its output.
- Amplifier: nfet pair 0.84/0.5 on FR and VM, pfet mirror 0.84/0.5, tail 0.42/1 with its gate on
  VM. VBP rises with FR, so the loop through the replica's load is negative.
- Compensation: none in the cell. The loop settles with 20 fF on VBP (a lone cell) and with 1 pF
  (the loads of a block).
- Bench: benches/bias.sp, rows bias_vbp, bias_replica_error, bias_current, bias_startup and
  bias_settle of signoff/core.toml, met at both corners. Row bias_vbp_mm (sigma of VBP under
  local mismatch at most 10 mV) is pending at 43 mV. The cell has no logic, so signoff/core.toml gives it no
  Verilog and lets these rows stand in for logic and arcs.
- Files: vardo12_bias_1.spice (schematic, LVS source).
- Layout: 14 sites, placed by `make place` and routed from its `* vardo place` lines by
  `vardo layout`, not proved least. It was 23 sites before jumpers and middle-track met1 came
  into the model, when the staged search routed none of its placements.
