# ROUTED DESIGN
# Both corners read the flow's one extraction; the SDC is applied as after the tree.
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set report [open $::env(REPORTS_DIR)/final.rpt w]

# WORST SLACK AT EACH CORNER
# OpenSTA gives seconds.
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner setup_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
  puts $report "corner $corner hold_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/final_paths.rpt
}

# UNROUTED NETS
# Signal nets that join two pins or more and hold no routed wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $report "unrouted_nets $unrouted"
close $report
