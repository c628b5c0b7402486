if {![info exists ::env(PDK_ROOT)]} {
  puts stderr "PDK_ROOT is not set"
  exit 1
}
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog tests/cases/lib_figures/nor4_top.v
link_design top

set_input_transition 0.05 [get_ports a]
set_load 0.005 [get_ports y]
report_checks -unconstrained -fields slew -digits 4 -rise_to [get_ports y]
report_checks -unconstrained -fields slew -digits 4 -fall_to [get_ports y]
