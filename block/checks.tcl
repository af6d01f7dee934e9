# Placement rule of flboost, shared by block/pnr.tcl and tests/test_block.sh.
# A double-height cell must start on an even kit row, where the kit puts VSS at the bottom;
# on an odd row its rails would face the kit's VDD/VSS the wrong way round.
proc check_double_rows {core_y0} {
  set y0_dbu [expr {round($core_y0 * [[ord::get_db_tech] getDbUnitsPerMicron])}]
  set row_h [expr {round(7.56 * [[ord::get_db_tech] getDbUnitsPerMicron])}]
  set bad 0
  foreach i [[ord::get_db_block] getInsts] {
    if {[[[$i getMaster] getSite] getName] ne "FlDoubleSite"} continue
    set dy [expr {[lindex [$i getLocation] 1] - $y0_dbu}]
    if {$dy % $row_h != 0} { puts "ODD ROW: [$i getName] (y offset $dy dbu)"; incr bad }
  }
  if {$bad} { error "$bad double-height cells off the even kit rows" }
}

# Largest gap along a double row between fl_tap centres (row ends count as gaps too), in um.
# Belt and braces over the taps each cell carries: it must stay under the kit's 20 um
# latch-up distance (LU.a / LU.b).
proc max_tap_gap {tap_master} {
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set worst 0
  foreach r [[ord::get_db_block] getRows] {
    if {[[$r getSite] getName] ne "FlDoubleSite"} continue
    set bb [$r getBBox]
    set xs {}
    foreach i [[ord::get_db_block] getInsts] {
      if {[[$i getMaster] getName] ne $tap_master} continue
      set ib [$i getBBox]
      if {[$ib yMin] != [$bb yMin]} continue
      lappend xs [expr {([$ib xMin] + [$ib xMax]) / 2}]
    }
    if {$xs eq {}} { error "row [$r getName] has no $tap_master" }
    set prev [$bb xMin]
    foreach x [concat [lsort -integer $xs] [$bb xMax]] {
      set worst [expr {max($worst, $x - $prev)}]
      set prev $x
    }
  }
  return [expr {double($worst) / $dbu}]
}
