# fl_block place and route in plain OpenROAD Tcl.
# Every input and knob comes from the environment (set by block/block.mk) so that the
# stand-in and the real views go through the same script.
proc env {name} { return $::env($name) }
set out [env BLOCK_OUT]

# --- read: kit tech LEF, kit cell LEF (for CoreSite, the kit rows), our LEF ----------------
read_lef [env BLOCK_TECH_LEF]
read_lef [env BLOCK_SITE_LEF]
read_lef [env FL_LEF]
read_liberty [env FL_LIB_TYP]
read_verilog [env BLOCK_V]
link_design fl_block
read_sdc [env BLOCK_SDC]

# --- floorplan: kit rows plus our double-height site on top of them --------------------------
# The core height is a whole number of double rows and starts on kit row 0 (VSS at the
# bottom), so every FlDoubleSite row has VSS at both outer edges and VDD in the middle.
set core_x0 [env BLOCK_CORE_X0]
set core_y0 [env BLOCK_CORE_Y0]
set core_w  [env BLOCK_CORE_W]
set core_h  [expr {[env BLOCK_DOUBLE_ROWS] * 7.56}]
set die_w   [expr {$core_w + 2 * $core_x0}]
set die_h   [expr {$core_h + 2 * $core_y0}]
initialize_floorplan -site CoreSite -additional_sites FlDoubleSite \
  -die_area [list 0 0 $die_w $die_h] \
  -core_area [list $core_x0 $core_y0 [expr {$core_x0 + $core_w}] [expr {$core_y0 + $core_h}]]
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# --- taps: belt and braces over the per-cell taps, pitch is a variable (LU.a/LU.b: 20 um) ----
# tapcell staggers its taps: inner rows get one every 2 x -distance, so half the pitch
# asked for along a row is passed (the edge rows get twice as many).
tapcell -tapcell_master fl_tap -distance [expr {[env BLOCK_TAP_PITCH] / 2.0}]

# --- IO pins at the two far edges of the die -------------------------------------------------
set mid [expr {$die_h / 2.0}]
place_pin -pin_name in    -layer Metal3 -location [list 0 [expr {$mid - 5.04}]] -pin_size {0.6 0.6} -force_to_die_boundary
place_pin -pin_name out_w -layer Metal3 -location [list 0 [expr {$mid + 5.04}]] -pin_size {0.6 0.6} -force_to_die_boundary
place_pin -pin_name out_e -layer Metal3 -location [list $die_w $mid] -pin_size {0.6 0.6} -force_to_die_boundary

# --- drivers: west stages near the west edge, east stages near the east edge ---------------
# Placed by hand (the placer would pull a chain together and shorten the nets we want
# long), then legalised by detailed_placement around the taps.
set xw [expr {$core_x0 + 4.8}]
set xe [expr {$core_x0 + $core_w - 9.6}]
foreach {inst x r} [list u_b0 $xw 0  u_b2 $xw 2  u_b1 $xe 0  u_b3 $xe 1  u_b4 $xe 3] {
  place_inst -name $inst -location [list $x [expr {$core_y0 + 7.56 * $r}]] -orientation R0 -status PLACED
}
detailed_placement
# fillers: filler_placement fills kit rows one at a time and cannot put a double-height
# filler there, so the double rows are filled here, widest filler first.
proc fill_double_rows {} {
  set block [ord::get_db_block]
  set db [ord::get_db]
  set fill2 [$db findMaster fl_fill_2]
  set fill1 [$db findMaster fl_fill_1]
  set n 0
  foreach r [$block getRows] {
    if {[[$r getSite] getName] ne "FlDoubleSite"} continue
    set y  [lindex [$r getOrigin] 1]
    set bb [$r getBBox]
    set x0 [$bb xMin]; set x1 [$bb xMax]
    # occupied spans on this row, sorted by x
    set spans {}
    foreach i [$block getInsts] {
      set ib [$i getBBox]
      if {[$ib yMin] < [$bb yMax] && [$ib yMax] > [$bb yMin]} { lappend spans [list [$ib xMin] [$ib xMax]] }
    }
    lappend spans [list $x1 $x1]
    set x $x0
    foreach s [lsort -integer -index 0 $spans] {
      lassign $s sx ex
      while {$x < $sx} {
        set m [expr {$sx - $x >= [$fill2 getWidth] ? $fill2 : $fill1}]
        set inst [odb::dbInst_create $block $m "FILL_[incr n]"]
        $inst setOrient [$r getOrient]
        $inst setLocation $x $y
        $inst setPlacementStatus PLACED
        set x [expr {$x + [$m getWidth]}]
      }
      if {$ex > $x} { set x $ex }
    }
  }
  return $n
}
puts "fillers: [fill_double_rows]"
check_placement -verbose -report_file_name $out/check_placement.rpt
source [file join [file dirname [info script]] checks.tcl]
check_double_rows $core_y0
set gap [max_tap_gap fl_tap]
puts [format "TAP GAP: %.2f um" $gap]
if {$gap >= 20.0} { error "fl_tap gap $gap um reaches the 20 um latch-up limit" }
puts "PLACEMENT OK"

# --- power: Metal1 rails on every kit row edge, TopMetal1 straps with via stacks ------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch [env BLOCK_STRAP_PITCH] -offset 10 -spacing 4
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

# --- route ----------------------------------------------------------------------------------
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
set_routing_layers -signal Metal2-TopMetal2
# The long runs belong on TopMetal2 (the line the library is made to drive): signal
# routing is blocked on Metal2..Metal5 between the two driver columns (supplies excepted),
# so every net that crosses the die climbs to TopMetal2 near its driver. The blockages
# are routing aids only and are deleted before anything is written.
set band [list [expr {$xw + 30}] 0 [expr {$xe - 30}] $die_h]
foreach layer {Metal2 Metal3 Metal4 Metal5} {
  create_obstruction -region $band -layer $layer -except_pg
}
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -or_seed 42 -verbose 1
if {![design_is_routed]} { error "fl_block has unrouted nets" }
# the driver outputs that cross the die, length per layer (run.sh reads it)
report_wire_length -net {n1 n2 n3 out_w} -detailed_route -verbose
# run.sh also counts the violations in route_drc.rpt
puts "ROUTE DRC: [detailed_route_num_drvs]"

# --- write ----------------------------------------------------------------------------------
foreach ob [[ord::get_db_block] getObstructions] { odb::dbObstruction_destroy $ob }
write_db $out/fl_block.odb
write_def $out/fl_block.def
# the timing netlist leaves out cells without a function (taps, fillers; from cells/CELLS)
write_verilog -remove_cells [env BLOCK_PHYS_CELLS] $out/fl_block.v
# the LVS netlist keeps every cell and the supply connections
write_verilog -include_pwr_gnd $out/fl_block_pg.v
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [env BLOCK_RCX_RULES]
write_spef $out/fl_block.spef
