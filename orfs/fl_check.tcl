# The flboost cells in the finished fl_gcd (orfs/run.sh runs it on 6_final.odb, or on 3_place.odb
# with FL_ROUTED=0; any miss is a Tcl error, so openroad exits nonzero):
# - every driver, logic and tie cell of cells/CELLS placed once
# - each at the place, orientation and fixed status fl_place.tcl gave it at floorplan (CTS,
#   timing repair and the fillers must not have moved it) and still dont_touch, as the net it
#   drives
# - no grid shape from Metal2 to TopMetal1 over a bootstrapped driver (the library's check)
# - the routed length of each net a flboost cell drives to a port, its line (GRT-0240 lines;
#   run.sh judges them)
source [file join $::env(FL_ROOT) orfs hooks fl_lib.tcl]
source [file join $::env(FL_ROOT) openroad fl_pdn_keepout.tcl]
read_db $::env(FL_ODB)
set block [ord::get_db_block]

proc fl_check_all {} {
  set block [ord::get_db_block]
  set want {}
  dict for {cell kind} [fl_kinds] { if {$kind in {driver logic tie}} { dict set want $cell 0 } }
  foreach inst [fl_insts] {
    set m [[$inst getMaster] getName]
    if {[dict exists $want $m]} { dict incr want $m }
  }
  dict for {m n} $want { if {$n != 1} { error "FL CHECK: $n instances of $m (one wanted)" } }
  puts "FL CELLS: [dict size $want] cells, one instance each"

  set f [open [fl_places_file]]
  set nets {}
  set n 0
  while {[gets $f line] >= 0} {
    lassign $line name master x y orient
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "FL CHECK: $name is gone" }
    set loc [$inst getLocation]
    if {[[$inst getMaster] getName] ne $master || [lindex $loc 0] != $x || [lindex $loc 1] != $y || [$inst getOrient] ne $orient} {
      error "FL CHECK: $name moved: [[$inst getMaster] getName] $loc [$inst getOrient], placed as $master $x $y $orient"
    }
    if {[$inst getPlacementStatus] ni {FIRM LOCKED}} { error "FL CHECK: $name is [$inst getPlacementStatus], not fixed" }
    if {![$inst isDoNotTouch]} { error "FL CHECK: $name lost dont_touch" }
    set net [fl_out_net $inst]
    if {$net eq "NULL" || ![$net isDoNotTouch]} { error "FL CHECK: the net $name drives is gone or lost dont_touch" }
    # the lines: nets that end at a port (fl_inv_1's net to its driver does not)
    if {[llength [$net getBTerms]]} { lappend nets [$net getName] }
    incr n
  }
  close $f
  if {!$n} { error "FL CHECK: no place in [fl_places_file]" }
  puts "FL PLACES: $n instances where fl_place.tcl put them, fixed, dont_touch"
  puts "FL GRID: [fl_check_grid_keepouts [fl_grid_keepout_insts Metal1 TopMetal1] Metal1 TopMetal1]"
  if {![llength $nets]} { error "FL CHECK: no flboost cell drives a port" }
  puts "FL LINES: [llength $nets]"
  return $nets
}
set fl_nets [fl_check_all]
# FL_ROUTED=0: a placed database (run.sh --placed), no routes to measure
if {![info exists ::env(FL_ROUTED)] || $::env(FL_ROUTED)} {
  report_wire_length -net $fl_nets -detailed_route -verbose
}
puts "FL CHECK OK"
