# IO_CONSTRAINTS (orfs/fl_gcd.config), sourced at the end of the floorplan step, after fl_place.tcl.
# - each port a flboost cell drives: a fixed Metal3 pin on the die's east edge at the height of
#   its cell's middle rail, over 1 mm from the cell (the die runs 1 mm past the core)
# - every other port (gcd's): on the west edge, where place_pins may put it; the logic is
#   pulled west and the drivers' lines cross the whole die
source [file join [file dirname [info script]] fl_lib.tcl]

proc fl_io_all {} {
  set block [ord::get_db_block]
  set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
  set die   [$block getDieArea]
  set pitch [expr {round(0.48 * $dbu)}]   ;# Metal3 track pitch (platform make_tracks.tcl)
  set fl_ports {}
  foreach inst [fl_insts] {
    set net [fl_out_net $inst]
    foreach bt [$net getBTerms] {
      set b [$inst getBBox]
      set y [expr {(([$b yMin] + [$b yMax]) / 2 / $pitch) * $pitch}]
      place_pin -pin_name [$bt getName] -layer Metal3 -location [list [expr {double([$die xMax]) / $dbu}] [expr {double($y) / $dbu}]] \
        -pin_size {0.6 0.6} -force_to_die_boundary
      lappend fl_ports [$bt getName]
      puts [format "FL PIN: %-14s east edge y %.2f (%s)" [$bt getName] [expr {double($y) / $dbu}] [$inst getName]]
    }
  }
  if {![llength $fl_ports]} { error "fl_io: no port driven by a flboost cell" }
  set others {}
  foreach bt [$block getBTerms] {
    if {[[$bt getNet] getSigType] in {POWER GROUND}} continue
    if {[$bt getName] ni $fl_ports} { lappend others [$bt getName] }
  }
  set_io_pin_constraint -pin_names $others -region left:*
  puts "FL PINS: [llength $fl_ports] on the east edge, [llength $others] constrained to the west edge"
}
fl_io_all
