# The flow's filler step (filler_placement, as scripts/fillcell.tcl runs it) on the routed fl_gcd
# before its fillers (5_2_route.odb) with the masters FL_FILLS (orfs/run.sh --study): flboost's
# double-height fillers alone, then beside the kit's. Prints one line: the instances placed per
# master and check_placement's verdict, or the step's error.
read_db $::env(FL_ODB)
proc fl_fill_counts {} {
  set c {}
  foreach i [[ord::get_db_block] getInsts] {
    if {[[$i getMaster] getType] eq "CORE_SPACER" || [string match *decap* [[$i getMaster] getName]]} {
      dict incr c [[$i getMaster] getName]
    }
  }
  return $c
}
set before [fl_fill_counts]
if {[catch {filler_placement $::env(FL_FILLS)} err]} {
  puts "FILLERS $::env(FL_FILL_CASE): filler_placement stopped: $err; placed [expr {[fl_fill_counts] eq $before ? {none} : [fl_fill_counts]}]"
} elseif {[catch {check_placement} err]} {
  puts "FILLERS $::env(FL_FILL_CASE): placed [fl_fill_counts]; check_placement: $err"
} else {
  set c [fl_fill_counts]
  set fl 0
  dict for {m n} $c { if {[string match fl_* $m]} { incr fl $n } }
  puts "FILLERS $::env(FL_FILL_CASE): placed [dict size $c] masters, [tcl::mathop::+ {*}[dict values $c]] instances ($c), flboost fillers $fl; check_placement clean"
}
