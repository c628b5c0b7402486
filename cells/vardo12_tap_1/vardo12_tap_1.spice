* vardo12_tap_1: LVS source of the well tie. No devices: the p+ tap joins the substrate to VGND,
* the n+ tap joins nwell to VPWR, and both ties are wires in extraction.
* Ports in the layout's port order: VGND (1), VPWR (2).
.subckt vardo12_tap_1 VGND VPWR
.ends vardo12_tap_1
