# POST_FLOORPLAN_TCL (orfs/fl_gcd.config): every flboost instance gets a fixed place, held near the
# gcd logic at the core's east side, so that the placer works round them and its wirelength
# pull cannot shorten the drivers' lines (their pins sit 1 mm further east, orfs/fl_io.tcl).
# - drivers (kind driver, cells/CELLS order): one per double row from FL_FIRST_ROW up, left
#   edges on one column FL_COLUMN_SITE sites into the core; with the platform's grid that
#   column lies under its third TopMetal1 stripe, so the library's keep-out has work to do
# - a logic cell (fl_inv_1): abutting the west side of the driver it feeds
# - ties: side by side on the double row above the last driver, a site apart
# All R0 on a double row (kit rows 2r and 2r+1: VSS at both outer edges), FIRM (DEF FIXED). The places
# go to RESULTS_DIR/fl_places.txt; orfs/fl_check.tcl holds the final layout to them.
source [file join [file dirname [info script]] fl_lib.tcl]

# (a proc: ORFS sources hooks inside a proc of its own)
proc fl_place_all {} {
  set block [ord::get_db_block]
  set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
  set site_w ""; set cell_h ""
  foreach r [$block getRows] {
    if {[[$r getSite] getName] eq "FlDoubleSite"} {
      set site_w [[$r getSite] getWidth]; set cell_h [[$r getSite] getHeight]; break
    }
  }
  if {$site_w eq ""} { error "fl_place: no FlDoubleSite row (ADDITIONAL_SITES)" }
  set core [$block getCoreArea]
  set col_sites [expr {[info exists ::env(FL_COLUMN_SITE)] ? $::env(FL_COLUMN_SITE) : 330}]
  set row       [expr {[info exists ::env(FL_FIRST_ROW)] ? $::env(FL_FIRST_ROW) : 2}]
  set x0 [expr {[$core xMin] + $col_sites * $site_w}]

  set insts [fl_insts]
  set place {}
  # drivers first, one row each
  foreach inst $insts {
    if {[fl_kind $inst] ne "driver"} continue
    dict set place [$inst getName] [list $x0 [expr {[$core yMin] + $row * $cell_h}]]
    incr row
  }
  # a logic cell west of the driver its output feeds
  foreach inst $insts {
    if {[fl_kind $inst] ne "logic"} continue
    set at ""
    foreach it [[fl_out_net $inst] getITerms] {
      set d [$it getInst]
      if {[dict exists $place [$d getName]] && [fl_kind $d] eq "driver"} {
        lassign [dict get $place [$d getName]] dx dy
        set at [list [expr {$dx - [[$inst getMaster] getWidth]}] $dy]
      }
    }
    if {$at eq ""} { set at [list $x0 [expr {[$core yMin] + $row * $cell_h}]]; incr row }
    dict set place [$inst getName] $at
  }
  # ties (and anything else of the library) side by side, a site apart
  set x $x0
  foreach inst $insts {
    if {[dict exists $place [$inst getName]]} continue
    dict set place [$inst getName] [list $x [expr {[$core yMin] + $row * $cell_h}]]
    set x [expr {$x + [[$inst getMaster] getWidth] + $site_w}]
  }
  if {$x != $x0} { incr row }
  if {[expr {[$core yMin] + $row * $cell_h}] > [$core yMax]} { error "fl_place: the flboost cells need $row double rows, the core has fewer" }

  set f [open [fl_places_file] w]
  foreach inst $insts {
    lassign [dict get $place [$inst getName]] px py
    if {[$inst getPlacementStatus] in {FIRM LOCKED COVER}} { error "fl_place: [$inst getName] is already fixed" }
    $inst setOrient R0
    $inst setLocation $px $py
    $inst setPlacementStatus FIRM
    puts $f "[$inst getName] [[$inst getMaster] getName] $px $py R0"
    puts [format "FL PLACE: %-12s %-18s x %.2f y %.2f" [$inst getName] [[$inst getMaster] getName] [expr {double($px) / $dbu}] [expr {double($py) / $dbu}]]
  }
  close $f
}
fl_place_all
