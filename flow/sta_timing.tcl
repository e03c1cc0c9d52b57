# Routed timing at one corner

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design skimpass_ctrl
read_spef $::env(STA_SPEF)

# Read the constraints against the built tree, then the parasitics again for the port loads they set
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(STA_SPEF)

# Show what is left out, then the worst paths and the tree's skew
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_clock_skew -digits 3

puts "slack setup [worst_slack -max]"
puts "slack hold [worst_slack -min]"
