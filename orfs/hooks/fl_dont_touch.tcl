# PRE_FLOORPLAN_TCL (orfs/fl_gcd.config). The floorplan step removes or resizes buffers (remove_buffers,
# repair_timing's unbuffer), and to the resizer every fl_bufrc_* is a buffer: each flboost
# instance is made dont_touch here, before that, and so is the net it drives (no buffer may cut
# a driver's line short). The supplies are connected first, with the platform's own patterns:
# global_connect before set_dont_touch.
source [file join [file dirname [info script]] fl_lib.tcl]
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set n 0
foreach inst [fl_insts] {
  set_dont_touch [get_cells [$inst getName]]
  set net [fl_out_net $inst]
  if {$net eq "NULL"} { error "flboost instance [$inst getName] drives no net" }
  set_dont_touch [get_nets [$net getName]]
  incr n
}
if {!$n} { error "no flboost instance in [[ord::get_db_block] getName]" }
puts "FL DONT_TOUCH: $n flboost instances and the nets they drive"
