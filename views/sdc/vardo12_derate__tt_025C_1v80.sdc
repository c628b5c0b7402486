# The slow edge of each ratioed cell after a deep state (doc/char.md, "Deep-state derate").
# OpenSTA 3.1.0 picks -rise and -fall by the input's edge, and that edge falls.
set_timing_derate -late -cell_delay -fall 1.11 [get_lib_cells */vardo12_th8m2_1]
set_timing_derate -late -cell_delay -fall 1.22 [get_lib_cells */vardo12_th8m5_1]
