# Routed power from a simulated capture

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design skimpass_ctrl
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
read_vcd -scope $::env(STA_SCOPE) $::env(STA_VCD)

report_activity_annotation
report_power -digits 6
