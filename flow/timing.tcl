# Times the routed controller at one corner, named by CTRL_CORNER, in its own session.

set corner $::env(CTRL_CORNER)
set results $::env(CTRL_RESULTS)
set platform $::env(CTRL_PLATFORM)

read_liberty $::env(CTRL_LIBERTY)
read_db [file join $results 5_route.odb]
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
set spef [file join $results routed_$corner.spef]
write_spef $spef
read_spef $spef

# DERATE AND REPORTS
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
puts "corner $corner setup [worst_slack -max]"
puts "corner $corner hold [worst_slack -min]"
