foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)

# loads set after the parasitics are timed wrongly until the SPEF is read again
read_spef $::env(TIMING_SPEF)

if {![check_setup -verbose]} {
  puts stderr "timing: check_setup found unconstrained or unclocked paths"
  exit 1
}

report_units
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
