# Shared by the hooks and orfs/fl_check.tcl: which instances are flboost cells (cells/CELLS,
# the one table of names and kinds) and where fl_place.tcl puts them.

# kind of every flboost cell: dict name -> kind
proc fl_kinds {} {
  set kinds {}
  set f [open $::env(FL_CELL_TABLE)]
  while {[gets $f line] >= 0} {
    if {[regexp {^\s*#} $line] || [llength $line] < 2} continue
    dict set kinds [lindex $line 0] [lindex $line 1]
  }
  close $f
  if {![dict size $kinds]} { error "no cell in $::env(FL_CELL_TABLE)" }
  return $kinds
}

# the design's flboost instances, in the order of cells/CELLS (then by name)
proc fl_insts {} {
  set kinds [fl_kinds]
  set by {}
  foreach inst [[ord::get_db_block] getInsts] {
    set m [[$inst getMaster] getName]
    if {[dict exists $kinds $m]} { dict lappend by $m $inst }
  }
  set out {}
  foreach m [dict keys $kinds] {
    if {![dict exists $by $m]} continue
    foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [dict get $by $m]] {
      lappend out $inst
    }
  }
  return $out
}

proc fl_kind {inst} { return [dict get [fl_kinds] [[$inst getMaster] getName]] }

# the signal net an instance drives (its one output), or NULL
proc fl_out_net {inst} {
  foreach it [$inst getITerms] {
    if {[$it isOutputSignal] && [$it getNet] ne "NULL"} { return [$it getNet] }
  }
  return NULL
}

# the file of the places fl_place.tcl gave (one line: inst master x_dbu y_dbu orient)
proc fl_places_file {} { return $::env(RESULTS_DIR)/fl_places.txt }
