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

# CONSTRAINT CHECKS
# check_setup prints nothing when every register is clocked and every endpoint constrained, so its report is
# fenced (figures.py refuses a log without both fences). It goes through a file to keep its lines between
# the fences, since OpenSTA's report and Tcl's puts are buffered apart.
close [file tempfile check_path]
check_setup -verbose > $check_path
set check_file [open $check_path]
set check_report [read $check_file]
close $check_file
file delete $check_path
puts "check_setup begin"
puts -nonewline $check_report
puts "check_setup end"

puts "setup_ns [format %.4f [worst_slack -max]]"
puts "hold_ns [format %.4f [worst_slack -min]]"
