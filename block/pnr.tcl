# fl_block place and route in plain OpenROAD Tcl.
# Every input and knob comes from the environment (set by block/block.mk and block/run.sh) so
# that the stand-in and the real views go through the same script. What to place comes from
# the plan block/make_block.sh wrote from cells/CELLS; the template's facts from
# config/template.env (checks.tcl reads both).
proc env {name} { return $::env($name) }
set out [env BLOCK_OUT]
source [file join [file dirname [info script]] checks.tcl]
read_plan $out/fl_block.plan
set site_name [template SITE_NAME]
set cell_h    [template CELL_H]

# --- read: kit tech LEF, kit cell LEF (for the kit site, the kit rows), our LEF --------------
read_lef [env BLOCK_TECH_LEF]
read_lef [env BLOCK_SITE_LEF]
read_lef [env FL_LEF]
# the first corner's Liberty (run.sh); every corner is timed after routing
read_liberty [env BLOCK_LIB]
read_verilog $out/fl_block_src.v
link_design fl_block
read_sdc $out/fl_block.sdc
set db  [ord::get_db]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

# --- floorplan: kit rows plus our double-height site on top of them --------------------------
# The core height is a whole number of double rows and starts on kit row 0 (VSS at the
# bottom), so every double row has VSS at both outer edges and VDD in the middle.
set core_x0 [env BLOCK_CORE_X0]
set core_y0 [env BLOCK_CORE_Y0]
set core_w  [env BLOCK_CORE_W]
set core_h  [expr {$plan(double_rows) * $cell_h}]
set die_w   [expr {$core_w + 2 * $core_x0}]
set die_h   [expr {$core_h + 2 * $core_y0}]
initialize_floorplan -site [template KIT_SITE] -additional_sites $site_name \
  -die_area [list 0 0 $die_w $die_h] \
  -core_area [list $core_x0 $core_y0 [expr {$core_x0 + $core_w}] [expr {$core_y0 + $core_h}]]
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# --- power: the platform's own grid script, at floorplan, as the flow scripts run it ---------
# (its ring, Metal1 rails, TopMetal1 / TopMetal2 stripes and their via stacks); rebuilt around
# the bootstrapped drivers once they are placed (the library's fix, below)
source [env BLOCK_PDN_TCL]
pdngen

# --- IO pins at the two far edges of the die: in, out, then the tie ports, in the plan's order,
# each at its own height (5.04 um below the middle, 5.04 above, 10.08 below, ...) ------------
set mid [expr {$die_h / 2.0}]
set k 0
foreach pin $plan(pins) {
  set dy [expr {($k % 2 ? 1 : -1) * 5.04 * ($k / 2 + 1)}]
  set x [expr {$plan(pin,$pin) eq "west" ? 0 : $die_w}]
  place_pin -pin_name $pin -layer Metal3 -location [list $x [expr {$mid + $dy}]] -pin_size {0.6 0.6} \
    -force_to_die_boundary
  incr k
}

# --- drivers: each stage at its end of the die, on its own double row -------------------------
# Placed by this script (the placer would pull a chain together and shorten the nets that must stay long),
# on the site grid; the taps then go around them.
set site_w  [template SITE_W]
set end_gap 4.8 ;# um from the core edge to the outer side of a driver
foreach s $plan(stages) {
  lassign $s k inst cell end row
  set w [expr {double([[$db findMaster $cell] getWidth]) / $dbu}]
  set x [expr {$end eq "west" ? $core_x0 + $end_gap : $core_x0 + $core_w - $end_gap - $w}]
  set x [expr {$core_x0 + $site_w * round(($x - $core_x0) / $site_w)}]
  place_inst -name $inst -location [list $x [expr {$core_y0 + $cell_h * $row}]] -orientation R0 -status PLACED
}
# --- logic and tie cells: at the west end by the input pin, in double row 0 right of the first
# stage, a site apart, in the plan's order -----------------------------------------------------
set x [expr {$core_x0 + $end_gap}]
foreach s $plan(stages) {
  lassign $s k inst cell end row
  if {$end eq "west" && $row == 0} { set x [expr {$x + double([[$db findMaster $cell] getWidth]) / $dbu}] }
}
foreach g [concat $plan(gates) $plan(ties)] {
  set inst [expr {[llength $g] == 5 ? [lindex $g 1] : [lindex $g 0]}]
  set cell [expr {[llength $g] == 5 ? [lindex $g 2] : [lindex $g 1]}]
  set x [expr {$x + $site_w}]
  place_inst -name $inst -location [list $x $core_y0] -orientation R0 -status PLACED
  set x [expr {$x + double([[$db findMaster $cell] getWidth]) / $dbu}]
}
# --- taps: belt and braces over the per-cell taps, one every BLOCK_TAP_PITCH along each double
# row (LU.a/LU.b: 20 um), moved past a cell that sits where one would go (block/fill.tcl).
# tapcell cannot do it: it puts its taps first at a fixed pitch, and a drive-16 cell, 22-24 um
# wide, then fits between no two of them.
source [file join [file dirname [info script]] fill.tcl]
puts "TAPS: [place_taps $site_name $plan(tap) [env BLOCK_TAP_PITCH]]"
detailed_placement

# --- fillers (block/fill.tcl): every filler of cells/CELLS at least once, widest first ------
puts "FILLERS: [fill_double_rows $site_name $plan(fillers)]"
check_placement -verbose -report_file_name $out/check_placement.rpt
check_double_rows $core_y0
set gap [check_tap_gap $plan(tap)]
puts [format "TAP GAP: %.2f um" $gap]
puts "PLACEMENT OK"

# --- power: the library's grid keep-out (openroad/fl_pdn_keepout.tcl): the grid rebuilt by the
# same platform script with its TopMetal1 stripes cut around every cell whose LEF has shapes
# above the rails (the bootstrapped drivers' MIM plates and via stacks), no via stack on them;
# without it a driver under a stripe has its plates shorted to the supplies (tests/test_block.sh
# runs a copy without it). run.sh reads the line.
source [file join [file dirname [info script]] .. openroad fl_pdn_keepout.tcl]
puts "GRID KEEPOUT: [fl_pdn_keepout [env BLOCK_PDN_TCL]]"

# --- route ----------------------------------------------------------------------------------
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
set_routing_layers -signal Metal2-TopMetal2
# The long runs belong on TopMetal2 (the line the library is made to drive): signal
# routing is blocked on Metal2..Metal5 between the two driver columns (supplies excepted),
# so every net that crosses the die climbs to TopMetal2 near its driver. The blockages
# are routing aids only and are deleted before anything is written.
set west_x1 $core_x0
set east_x0 [expr {$core_x0 + $core_w}]
foreach g [concat $plan(gates) $plan(ties)] {
  set inst [expr {[llength $g] == 5 ? [lindex $g 1] : [lindex $g 0]}]
  set west_x1 [expr {max($west_x1, double([[[[ord::get_db_block] findInst $inst] getBBox] xMax]) / $dbu)}]
}
set long_nets {}
foreach s $plan(stages) {
  lassign $s k inst cell end row in_net out_net
  set ib [[[ord::get_db_block] findInst $inst] getBBox]
  if {$end eq "west"} {
    set west_x1 [expr {max($west_x1, double([$ib xMax]) / $dbu)}]
  } else {
    set east_x0 [expr {min($east_x0, double([$ib xMin]) / $dbu)}]
  }
  lappend long_nets $out_net
}
set band [list [expr {$west_x1 + 25}] 0 [expr {$east_x0 - 25}] $die_h]
foreach layer {Metal2 Metal3 Metal4 Metal5} {
  create_obstruction -region $band -layer $layer -except_pg
}
# No signal on TopMetal1 / TopMetal2 beyond the grid's ring (between its outer edge and the die's
# edge): a net run there past a stripe's end left TopMetal1 spacing violations (test_flow's
# block with one driver more); the pins, on Metal3, reach in below. (Blocking them on the whole
# margin outside the core instead left the global router overflowing.)
set gx0 $die_w; set gy0 $die_h; set gx1 0; set gy1 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {POWER GROUND}} continue
  foreach sw [$net getSWires] { foreach b [$sw getWires] {
    if {[$b isVia] || [[$b getTechLayer] getName] ni {TopMetal1 TopMetal2}} continue
    set gx0 [expr {min($gx0, double([$b xMin]) / $dbu)}]; set gy0 [expr {min($gy0, double([$b yMin]) / $dbu)}]
    set gx1 [expr {max($gx1, double([$b xMax]) / $dbu)}]; set gy1 [expr {max($gy1, double([$b yMax]) / $dbu)}]
  } }
}
if {$gx1 <= $gx0 || $gy1 <= $gy0} { error "no TopMetal1 / TopMetal2 grid shape: the ring's edge is unknown" }
foreach layer {TopMetal1 TopMetal2} {
  foreach r [list [list 0 0 $die_w $gy0] [list 0 $gy1 $die_w $die_h] [list 0 $gy0 $gx0 $gy1] [list $gx1 $gy0 $die_w $gy1]] {
    lassign $r x0 y0 x1 y1
    if {$x1 > $x0 && $y1 > $y0} { create_obstruction -region $r -layer $layer -except_pg }
  }
}
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -or_seed 42 -verbose 1
if {![design_is_routed]} { error "fl_block has unrouted nets" }
# every stage output crosses the die: length per layer (run.sh reads it)
report_wire_length -net $long_nets -detailed_route -verbose
# run.sh also counts the violations in route_drc.rpt
puts "ROUTE DRC: [detailed_route_num_drvs]"

# --- write ----------------------------------------------------------------------------------
foreach ob [[ord::get_db_block] getObstructions] { odb::dbObstruction_destroy $ob }
write_db $out/fl_block.odb
write_def $out/fl_block.def
# the timing netlist leaves out the cells without a function (the tap and the fillers)
write_verilog -remove_cells [concat $plan(tap) $plan(fillers)] $out/fl_block.v
# the LVS netlist keeps every cell and the supply connections
write_verilog -include_pwr_gnd $out/fl_block_pg.v

# --- parasitics: one SPEF per corner ---------------------------------------------------------
# The platform's RCX rules give one corner: the kit's target sheet resistances at the drawn
# width (BLOCK_RCX_RS_MOHM in config/corners.env). Each corner's SPEF is that extraction with
# its resistances scaled to the corner's RC corner (config/rc.tcl: the spec's Rs column at the
# corner's temperature, over the width plus the line-width delta) for the line layer, on which
# the long nets run (the vias and stubs at their ends take the same factor: their own spec
# spreads are alike, and the nets' R moves their delay by well under 1 %). C as extracted at
# every corner (the spec gives no spread for it). fl_block_rcx.spef is the unscaled extraction,
# kept for the checks (config/spec_check.sh).
source [file join [file dirname [info script]] .. config rc.tcl]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [env BLOCK_RCX_RULES]
set rc_layer [rc_get RC_LAYER]
set rc_w [expr {double([[[ord::get_db_tech] findLayer $rc_layer] getWidth]) / $dbu}]
set rs_rules [expr {[rc_get BLOCK_RCX_RS_MOHM] * 1e-3}]
adjust_rc -res_factor 1.0 -cc_factor 1.0 -gndc_factor 1.0
write_spef $out/fl_block_rcx.spef
foreach c [rc_get CORNERS] {
  set rc [rc_wire $c $rc_w]
  set f [expr {[dict get $rc rpsq] / $rs_rules}]
  # adjust_rc scales the extraction as made (a factor, not a product with the last one)
  adjust_rc -res_factor $f -cc_factor 1.0 -gndc_factor 1.0
  write_spef $out/fl_block_$c.spef
  puts [format "SPEF %s: RC corner %s (%s %.2f um: Rs %.4g mOhm/sq at %s C, dW %s um), R x %.4f of the RCX extraction, C x 1 -> fl_block_%s.spef" \
          $c [dict get $rc rc] $rc_layer $rc_w [expr {[dict get $rc rs] * 1e3}] [dict get $rc temp] [dict get $rc dw] $f $c]
}
