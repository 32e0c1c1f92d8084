read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design sequencer
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(SPEF)

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
