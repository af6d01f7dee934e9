# Taps and fillers of fl_block's double rows (sourced by block/pnr.tcl; tests/test_block.sh
# tests fill_gap on its own). filler_placement fills kit rows one at a time and cannot put a
# double-height filler there, so the double rows are filled here. Every filler of cells/CELLS
# must be placed (the block proves every cell places and routes), whatever the cell widths and
# the core width: each gap takes first one of each filler not used yet (widest first) where
# the rest of the gap can still be filled exactly, then the widest filler that leaves a
# fillable rest.

# Fillers of a gap of g sites, from its left end. fillers: {name width} pairs (width in sites),
# widest first; unused_var: the names not placed yet (updated). Error if no exact filling exists.
proc fill_gap {g fillers unused_var} {
  upvar $unused_var unused
  # can($r): a rest of r sites can be filled exactly
  set can(0) 1
  for {set r 1} {$r <= $g} {incr r} {
    set can($r) 0
    foreach f $fillers {
      set w [lindex $f 1]
      if {$w <= $r && $can([expr {$r - $w}])} { set can($r) 1; break }
    }
  }
  if {!$can($g)} { error "a gap of $g sites cannot be filled exactly with $fillers" }
  set picks {}
  set r $g
  foreach f $fillers {
    lassign $f name w
    if {$name in $unused && $w <= $r && $can([expr {$r - $w}])} {
      lappend picks $name
      set r [expr {$r - $w}]
      set unused [lsearch -all -inline -not -exact $unused $name]
    }
  }
  while {$r > 0} {
    foreach f $fillers {
      lassign $f name w
      if {$w <= $r && $can([expr {$r - $w}])} { lappend picks $name; set r [expr {$r - $w}]; break }
    }
  }
  return $picks
}

# Fill every gap of every row of site site_name with the masters filler_names. Returns a dict
# master -> count; error if a filler found no place.
proc fill_double_rows {site_name filler_names} {
  set block [ord::get_db_block]
  set db [ord::get_db]
  set count {}
  set unused $filler_names
  set n 0
  foreach r [$block getRows] {
    if {[[$r getSite] getName] ne $site_name} continue
    set sw [[$r getSite] getWidth]
    set y  [lindex [$r getOrigin] 1]
    set bb [$r getBBox]
    # filler widths in sites, widest first
    set fs {}
    foreach name $filler_names {
      set m [$db findMaster $name]
      if {$m eq "NULL" || $m eq ""} { error "filler $name is not in the LEF" }
      if {[$m getWidth] % $sw} { error "filler $name is not a whole number of sites wide" }
      lappend fs [list $name [expr {[$m getWidth] / $sw}]]
    }
    set fs [lsort -integer -decreasing -index 1 $fs]
    # occupied spans on this row, sorted by x, closed by the row end
    set spans {}
    foreach i [$block getInsts] {
      set ib [$i getBBox]
      if {[$ib yMin] < [$bb yMax] && [$ib yMax] > [$bb yMin]} { lappend spans [list [$ib xMin] [$ib xMax]] }
    }
    lappend spans [list [$bb xMax] [$bb xMax]]
    set x [$bb xMin]
    foreach s [lsort -integer -index 0 $spans] {
      lassign $s sx ex
      if {$sx > $x} {
        if {($sx - $x) % $sw} { error "gap at x=$x dbu on row [$r getName] is not a whole number of sites" }
        foreach name [fill_gap [expr {($sx - $x) / $sw}] $fs unused] {
          set m [$db findMaster $name]
          set inst [odb::dbInst_create $block $m "FILL_[incr n]"]
          $inst setOrient [$r getOrient]
          $inst setLocation $x $y
          $inst setPlacementStatus PLACED
          set x [expr {$x + [$m getWidth]}]
          dict incr count $name
        }
      }
      if {$ex > $x} { set x $ex }
    }
  }
  if {$unused ne {}} { error "fillers found no gap to fill: $unused" }
  return $count
}

# Taps along every row of site site_name: one at the row's start and then one pitch (um) after
# the last, on the site grid; where a placed cell takes that place, the tap goes just past it.
# Returns how many were placed.
proc place_taps {site_name tap pitch} {
  set block [ord::get_db_block]
  set m [[ord::get_db] findMaster $tap]
  if {$m eq "NULL" || $m eq ""} { error "tap $tap is not in the LEF" }
  set tw [$m getWidth]
  set n 0
  foreach r [$block getRows] {
    if {[[$r getSite] getName] ne $site_name} continue
    set sw [[$r getSite] getWidth]
    set bb [$r getBBox]
    set y [lindex [$r getOrigin] 1]
    set step [expr {int(floor($pitch * [[ord::get_db_tech] getDbUnitsPerMicron] / $sw)) * $sw}]
    set spans {}
    foreach i [$block getInsts] {
      set ib [$i getBBox]
      if {[$ib yMin] < [$bb yMax] && [$ib yMax] > [$bb yMin]} { lappend spans [list [$ib xMin] [$ib xMax]] }
    }
    set x [$bb xMin]
    while {$x + $tw <= [$bb xMax]} {
      # past every placed cell the tap would overlap
      set moved 1
      while {$moved} {
        set moved 0
        foreach s $spans {
          lassign $s a b
          if {$x < $b && $x + $tw > $a} { set x [expr {[$bb xMin] + int(ceil(double($b - [$bb xMin]) / $sw)) * $sw}]; set moved 1 }
        }
      }
      if {$x + $tw > [$bb xMax]} break
      set inst [odb::dbInst_create $block $m "TAP_[incr n]"]
      $inst setOrient [$r getOrient]
      $inst setLocation $x $y
      $inst setPlacementStatus PLACED
      lappend spans [list $x [expr {$x + $tw}]]
      set x [expr {$x + $step}]
    }
  }
  return $n
}
