# Timing of the routed logic at one corner: the final layout, its extracted parasitics, the committed SDC with
# the tree built, and a 5 % derate. flow/run.sh runs one session for the slow corner and one for the fast.
# In: NSK_CORNER (a name for the log), NSK_LIBS (that corner's Liberty files), NSK_RESULTS (the flow's results),
# NSK_LOGIC_SDC. Out: lines "corner_setup_slack_ps = N" and "corner_hold_slack_ps = N", N in ps.
foreach lib $::env(NSK_LIBS) {
  read_liberty $lib
}
read_db $::env(NSK_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(NSK_LOGIC_SDC)
read_spef $::env(NSK_RESULTS)/6_final.spef

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# What the constraints leave out, for the log
check_setup -verbose

# Worst slack of every check (setup and recovery late, hold and removal early); the Liberty's time unit is ps
set corner $::env(NSK_CORNER)
foreach {figure min_max} {setup_slack_ps max hold_slack_ps min} {
  set slack [sta::worst_slack_cmd $min_max]
  # A session with no timed path has an infinite slack: no figure
  if { $slack > 1e-3 || $slack < -1e-3 } {
    puts "sta: no timed path at $corner ($min_max)"
    exit 1
  }
  report_checks -path_delay $min_max -group_path_count 3 -digits 1
  puts [format "%s_%s = %.1f" $corner $figure [expr {$slack * 1e12}]]
}
exit 0
