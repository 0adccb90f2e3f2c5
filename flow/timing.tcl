# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

# CONSTRAINTS
# The SPEF is read again after the SDC because a load set later is timed wrongly until then.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef

# REPORTS
set report $::env(TIMING_REPORT)
report_checks -path_delay max -group_path_count 5 > $report.setup.rpt
report_checks -path_delay min -group_path_count 5 > $report.hold.rpt
check_setup -verbose > $report.check.rpt
if {[file size $report.check.rpt] > 0} {
  error "check_setup found unconstrained or unclocked paths, see $report.check.rpt"
}
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path at this corner (worst slack $slack)"
  }
}

set figures [open $report.txt w]
puts $figures "setup_ns $setup"
puts $figures "hold_ns $hold"

# ANTENNAS
if {[info exists ::env(TIMING_ANTENNAS)]} {
  set antennas [check_antennas -report_file $report.antennas.rpt]
  puts $figures "antenna_nets $antennas"
}
close $figures
