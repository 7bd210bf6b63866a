# Routed sequencer at one Liberty corner, with a 5% derate on cells and nets

puts "corner $env(CORNER)"
read_liberty $env(LIB)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(RESULTS)/6_final.sdc
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
report_design_area
report_cell_usage

puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]
