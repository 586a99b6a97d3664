# Routed timing at one corner

read_liberty $::env(DECIM_LIBERTY)
read_db $::env(DECIM_ODB)

# Read the SDC with the clock propagated through the routed tree
set ::clock_tree_built 1
read_sdc $::env(DECIM_SDC_FILE)
read_spef $::env(DECIM_SPEF)

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time recovery and removal with setup and hold
set sta_recovery_removal_checks_enabled 1

set reports $::env(DECIM_REPORTS)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $reports/hold.rpt
report_design_area

# Append lines to a report
proc append_lines {path lines} {
  set file [open $path a]
  foreach line $lines {
    puts $file $line
  }
  close $file
}

# List the drivers without parasitics and the outputs that drive no net
report_parasitic_annotation -report_unannotated > $reports/annotation.rpt
set unconnected {}
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [get_nets -quiet -of_objects $pin] eq "NULL"} {
    lappend unconnected "  [get_full_name $pin]"
  }
}
append_lines $reports/unconnected.rpt [linsert $unconnected 0 "unconnected outputs [llength $unconnected]"]

# Keep every setup check for reading
check_setup -verbose > $reports/setup_checks.rpt

# Mark the unconstrained endpoints, because check_setup prints nothing when there are none
append_lines $reports/checks.rpt [list "unconstrained endpoints begin"]
check_setup -verbose -unconstrained_endpoints >> $reports/checks.rpt
append_lines $reports/checks.rpt [list "unconstrained endpoints end"]

# Report the worst pin of each electrical check, then count the violators.
# The violation counts crash OpenROAD unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout >> $reports/checks.rpt
append_lines $reports/checks.rpt [list \
  "max slew violations [sta::max_slew_violation_count]" \
  "max capacitance violations [sta::max_capacitance_violation_count]" \
  "max fanout violations [sta::max_fanout_violation_count]"]
