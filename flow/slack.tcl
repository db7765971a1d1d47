# MAYTAP control logic timing at both corners

# load the routed block with its extracted parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# list the worst endpoints, recovery and removal included
foreach corner {slow fast} {
  puts "== $corner corner"
  report_checks -scenes $corner -path_delay max -format end -group_path_count 3
  report_checks -scenes $corner -path_delay min -format end -group_path_count 3
  report_check_types -scenes $corner -max_delay -min_delay -recovery -removal -violators
}

# worst of setup and hold at each corner
# worst_slack_scene gives seconds.
foreach corner {slow fast} {
  set setup [expr {[sta::worst_slack_scene $corner max] * 1e9}]
  set hold [expr {[sta::worst_slack_scene $corner min] * 1e9}]
  puts [format "flow: %s corner: worst setup slack %.3f ns, worst hold slack %.3f ns" $corner $setup $hold]
  puts [format "flow: %s corner: worst slack %.3f ns" $corner [expr {min($setup, $hold)}]]
}
