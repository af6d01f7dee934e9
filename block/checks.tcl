# Facts and placement rules of fl_block, shared by block/pnr.tcl and tests/test_block.sh.

# The template's facts (site, heights, rails) are read from config/template.env, the one place
# they are stated: [template SITE_NAME], [template CELL_H] ...
proc template {key} {
  set file [file join $::env(FLBOOST_ROOT) config template.env]
  set fh [open $file]
  set text [read $fh]
  close $fh
  foreach line [split $text "\n"] {
    if {[regexp {^([A-Z0-9_]+)=(\S+)\s*$} $line -> k v] && $k eq $key} { return $v }
  }
  error "template: no $key in $file"
}

# The plan that block/make_block.sh wrote from cells/CELLS, into the array plan:
#   plan(double_rows)  plan(tap)  plan(fillers)  plan(pin,NAME) = west|east
#   plan(pins) = the pin names in the plan's order
#   plan(stages) = list of {K INST CELL END ROW IN_NET OUT_NET}
#   plan(gates) = list of {K INST CELL IN_NET OUT_NET}   plan(ties) = list of {INST CELL NET}
proc read_plan {file} {
  global plan
  array unset plan
  array set plan {stages {} fillers {} tap {} pins {} gates {} ties {}}
  set fh [open $file]
  set text [read $fh]
  close $fh
  foreach line [split $text "\n"] {
    set w [regexp -all -inline {\S+} $line]
    switch -- [lindex $w 0] {
      double_rows { set plan(double_rows) [lindex $w 1] }
      tap         { set plan(tap) [lindex $w 1] }
      filler      { lappend plan(fillers) [lindex $w 1] }
      pin         { set plan(pin,[lindex $w 1]) [lindex $w 2]; lappend plan(pins) [lindex $w 1] }
      stage       { lappend plan(stages) [lrange $w 1 end] }
      gate        { lappend plan(gates) [lrange $w 1 end] }
      tie         { lappend plan(ties) [lrange $w 1 end] }
    }
  }
  if {![info exists plan(double_rows)] || $plan(tap) eq {} || $plan(fillers) eq {} || $plan(stages) eq {}} {
    error "read_plan: $file is incomplete"
  }
}

# A double-height cell must start on an even kit row, where the kit puts VSS at the bottom;
# on an odd row its rails would face the kit's VDD/VSS the wrong way round.
proc check_double_rows {core_y0} {
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set y0_dbu [expr {round($core_y0 * $dbu)}]
  set row_h [expr {round([template CELL_H] * $dbu)}]
  set site [template SITE_NAME]
  set bad 0
  foreach i [[ord::get_db_block] getInsts] {
    if {[[[$i getMaster] getSite] getName] ne $site} continue
    set dy [expr {[lindex [$i getLocation] 1] - $y0_dbu}]
    if {$dy % $row_h != 0} { puts "ODD ROW: [$i getName] (y offset $dy dbu)"; incr bad }
  }
  if {$bad} { error "$bad double-height cells off the even kit rows" }
}

# The kit's latch-up distance (LU.a / LU.b), um: the largest tap gap of a row must stay under it.
set ::lu_limit_um 20.0

# The gaps along the double rows between tap centres (row ends count as gaps too), in um:
# a list of {ROW GAP}. Belt and braces over the taps each cell carries: the largest must stay
# under the kit's 20 um latch-up distance (LU.a / LU.b). A cell at least half that distance wide
# (a drive-16 driver: 22-24 um) holds no tap cell within and no two taps fit round it inside the
# limit; it carries its own tap strips edge to edge (template tap policy, which its tap-free
# row's DRC proves), so its span counts as tapped and the gaps are measured to its edges.
proc tap_gaps {tap_master} {
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set site [template SITE_NAME]
  set wide [expr {round($::lu_limit_um / 2.0 * $dbu)}]
  set gaps {}
  set nrows 0
  foreach r [[ord::get_db_block] getRows] {
    if {[[$r getSite] getName] ne $site} continue
    incr nrows
    set bb [$r getBBox]
    set spans {}
    set ntap 0
    foreach i [[ord::get_db_block] getInsts] {
      set ib [$i getBBox]
      if {[$ib yMin] != [$bb yMin]} continue
      if {[[$i getMaster] getName] eq $tap_master} {
        set c [expr {([$ib xMin] + [$ib xMax]) / 2}]
        lappend spans [list $c $c]; incr ntap
      } elseif {[$ib getDX] >= $wide} {
        lappend spans [list [$ib xMin] [$ib xMax]]
      }
    }
    if {!$ntap} { error "row [$r getName] has no $tap_master" }
    foreach g [row_tap_gaps [$bb xMin] [$bb xMax] $spans] {
      lappend gaps [list [$r getName] [expr {double($g) / $dbu}]]
    }
  }
  # a block without a row of the site has no gap to judge: that is no pass
  if {!$nrows} { error "no row of $site in the block" }
  return $gaps
}

# The gaps of one row from x0 to x1 between its tapped spans, each {A B} (a tap centre: A = B;
# a wide cell: its edges), in the spans' unit; the row ends count as gap ends.
proc row_tap_gaps {x0 x1 spans} {
  set gaps {}
  set prev $x0
  foreach s [concat [lsort -integer -index 0 $spans] [list [list $x1 $x1]]] {
    lassign $s a b
    lappend gaps [expr {$a - $prev}]
    set prev [expr {max($prev, $b)}]
  }
  return $gaps
}

# The tap gap check over the rows: the largest of GAPS ({ROW GAP} um) against the latch-up
# limit. Returns that gap, or stops with an error naming its row when it reaches the limit
# (at 20.00 um the row fails, at 19.99 it passes). No gap at all is an error too.
proc judge_tap_gaps {gaps {limit ""}} {
  if {$limit eq ""} { set limit $::lu_limit_um }
  if {![llength $gaps]} { error "no tap gap to judge" }
  set worst [lindex $gaps 0]
  foreach g $gaps { if {[lindex $g 1] > [lindex $worst 1]} { set worst $g } }
  lassign $worst row gap
  if {$gap >= $limit} { error [format "row %s: tap gap %.3f um reaches the %.2f um latch-up limit" $row $gap $limit] }
  return $gap
}

# The block's tap gap check (block/pnr.tcl): returns the largest gap, or stops with an error.
proc check_tap_gap {tap_master {limit ""}} {
  return [judge_tap_gaps [tap_gaps $tap_master] $limit]
}

# A stage's delay (block/sta.tcl): the largest of its delays (one per input edge, load and
# output edge) against its budget. Returns {WORST ok}, or {WORST over} when WORST exceeds the
# budget. No delay, a delay that is not a number, or a budget that is not a number > 0 is an
# error: Tcl compares a word that is no number as a string and NaN as false, and either can pass.
proc judge_stage_delays {delays budget} {
  set num {^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
  if {![regexp $num $budget] || $budget <= 0} { error "stage budget '$budget' is not a number > 0" }
  if {![llength $delays]} { error "no stage delay to judge" }
  set worst ""
  foreach d $delays {
    if {![regexp $num $d]} { error "stage delay '$d' is not a number" }
    if {$worst eq "" || $d > $worst} { set worst $d }
  }
  return [list $worst [expr {$worst > $budget ? "over" : "ok"}]]
}
