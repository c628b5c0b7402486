# The slow edge of each ratioed cell after a deep state (doc/char.md, "Deep-state derate").
# The derates were measured at 0.05 ns input transitions and 5 fF. At 0.16 ns and 8 fF the
# deep-state rise of vardo12_th8m2_1 at both corners and of vardo12_th8m5_1 at tt_025C_1v80
# is later than the derated arc, so these files do not cover it there.
# OpenSTA 3.1.0 picks -rise and -fall by the input's edge, and that edge falls.
set_timing_derate -late -cell_delay -fall 1.11 [get_lib_cells */vardo12_th8m2_1]
set_timing_derate -late -cell_delay -fall 1.22 [get_lib_cells */vardo12_th8m5_1]
