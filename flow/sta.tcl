foreach name {ROVCCO_LIB ROVCCO_RESULTS ROVCCO_SDC} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    error "sta.tcl: $name is unset or names no file"
  }
}

read_liberty $::env(ROVCCO_LIB)
read_db $::env(ROVCCO_RESULTS)/6_final.odb
read_sdc $::env(ROVCCO_SDC)
set_propagated_clock [all_clocks]

# The SPEF is read after the SDC so that the port loads count.
read_spef $::env(ROVCCO_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
check_setup -verbose

puts "setup_ns [format %.4f [worst_slack -max]]"
puts "hold_ns [format %.4f [worst_slack -min]]"
