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
report_parasitic_annotation

# List unconstrained endpoints and electrical violators, if any
check_setup -verbose > $reports/checks.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $reports/checks.rpt
