read_liberty views/lib/vardo12__tt_025C_1v80.lib
read_verilog tests/cases/lib_figures/th8m2_top.v
link_design top

set_input_transition 0.05 [get_ports a]
set_load 0.005 [get_ports y]
report_checks -unconstrained -fields slew -digits 4 -rise_to [get_ports y]
report_checks -unconstrained -fields slew -digits 4 -fall_to [get_ports y]
