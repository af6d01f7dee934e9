# flboost power-grid keep-out, an OpenROAD Tcl script shipped with the library (README, "The
# cells in a flow"). Source it after placement, once the cells have their final places:
#
#   source fl_pdn_keepout.tcl
#   fl_pdn_keepout $::env(PDN_TCL)          ;# the platform's grid script; prints its report
#
# Why: the bootstrapped drivers carry MIM capacitors (cap_cmim): via stacks Metal2..Metal5, the
# bottom plate on Metal5 and the top plate's TopMetal1 over the cell, all in their LEF as OBS.
# A grid script run at floorplan (the platform's pdn.tcl does so) runs TopMetal1 stripes over
# the rows and drops a via stack from each stripe to every Metal1 rail it crosses; placement
# ignores the OBS, so a driver placed under a stripe gets the stripe on its TopMetal1 plate and
# the stack's Metal5 pad on its Metal5 plate: its boosted nodes shorted to a supply, which the
# kit's DRC does not see (LVS does).
#
# What: every instance whose LEF has a shape (OBS or pin) on a layer above the rails up to the
# stripe layer (the cell's LEF decides, never its name) is made FIRM, so that a later
# legalisation (CTS, timing repair) cannot move it under a stripe; the grid's shapes are
# removed; the stripe layer gets a routing blockage over each such instance; the grid script is
# run again and pdngen cuts its stripes at the blockages (keeping the layer's spacing) and drops
# no via stack inside them. The blockages stay: the router too keeps its TopMetal1 off the
# cells' plates. Then no grid shape above the rails may overlap such an instance (an error
# otherwise). Cells with Metal1 shapes only (the plain buffers, fl_inv_1, the ties, taps and
# fillers) are left as they are: the grid goes over them as over any kit cell.

# The instances the grid keeps off: a LEF shape, OBS or pin, on a layer above lo_layer up to
# hi_layer (cut layers included, by the tech LEF's layer order).
proc fl_grid_keepout_insts {lo_layer hi_layer} {
  set tech [ord::get_db_tech]
  set lo [[$tech findLayer $lo_layer] getNumber]
  set hi [[$tech findLayer $hi_layer] getNumber]
  set insts {}
  foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    set name [$m getName]
    if {![info exists hit($name)]} { set hit($name) [fl_master_has_shapes_between $m $lo $hi] }
    if {$hit($name)} { lappend insts $inst }
  }
  return $insts
}

proc fl_master_has_shapes_between {master lo hi} {
  set boxes [$master getObstructions]
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] { set boxes [concat $boxes [$mpin getGeometry]] }
  }
  foreach b $boxes {
    if {[$b isVia]} {
      set n [[[$b getTechVia] getTopLayer] getNumber]
    } else {
      set n [[$b getTechLayer] getNumber]
    }
    if {$n > $lo && $n <= $hi} { return 1 }
  }
  return 0
}

# After pdngen: no grid shape on a layer above lo_layer up to hi_layer (a stripe, a via of the
# stacks) may overlap a kept-out instance; error otherwise, each one named on a "GRID OVER"
# line. (A stripe above hi_layer may pass over the cell: no via reaches down to it there.)
# Returns the report: the kept-out cells and how many stripes of hi_layer pass them (cut
# around them).
proc fl_check_grid_keepouts {insts lo_layer hi_layer} {
  set tech [ord::get_db_tech]
  set lo [[$tech findLayer $lo_layer] getNumber]
  set hi [[$tech findLayer $hi_layer] getNumber]
  set boxes {}
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ni {POWER GROUND}} continue
    foreach sw [$net getSWires] { set boxes [concat $boxes [$sw getWires]] }
  }
  set bad 0
  set cut 0
  set masters {}
  foreach inst $insts {
    set ib [$inst getBBox]
    dict incr masters [[$inst getMaster] getName]
    set passing {}
    foreach b $boxes {
      set over [expr {[$b xMin] < [$ib xMax] && [$b xMax] > [$ib xMin] && [$b yMin] < [$ib yMax] && [$b yMax] > [$ib yMin]}]
      if {[$b isVia]} {
        set v [expr {[$b getTechVia] ne "NULL" ? [$b getTechVia] : [$b getBlockVia]}]
        if {$over && [[$v getBottomLayer] getNumber] <= $hi} { puts "GRID OVER [$inst getName]: via at [$b xMin] [$b yMin]"; incr bad }
        continue
      }
      set n [[$b getTechLayer] getNumber]
      if {$n <= $lo || $n > $hi} continue
      if {$over} { puts "GRID OVER [$inst getName]: [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"; incr bad }
      if {[[$b getTechLayer] getName] ne $hi_layer} continue
      # a stripe running past the cell: vertical ones by x, horizontal ones by y
      if {[$b getDY] > [$b getDX]} {
        if {[$b xMin] < [$ib xMax] && [$b xMax] > [$ib xMin]} { dict set passing x[$b xMin] 1 }
      } elseif {[$b yMin] < [$ib yMax] && [$b yMax] > [$ib yMin]} { dict set passing y[$b yMin] 1 }
    }
    incr cut [dict size $passing]
  }
  if {$bad} { error "$bad power grid shapes over cells the grid must keep off" }
  set list {}
  dict for {m n} $masters { lappend list "$m x$n" }
  return "[llength $insts] cells with LEF shapes above $lo_layer ([expr {$list eq {} ? {none} : [join $list {, }]}]); $cut $hi_layer stripe crossings cut around them"
}

# The grid rebuilt around the kept-out instances with the grid script given (see the top).
proc fl_pdn_keepout {pdn_script {rail_layer Metal1} {stripe_layer TopMetal1}} {
  if {![file readable $pdn_script]} { error "fl_pdn_keepout: no grid script $pdn_script" }
  set block [ord::get_db_block]
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set insts [fl_grid_keepout_insts $rail_layer $stripe_layer]
  foreach inst $insts {
    if {[$inst getPlacementStatus] in {NONE UNPLACED}} { error "fl_pdn_keepout: [$inst getName] is not placed" }
    $inst setPlacementStatus FIRM
  }
  # the grid as made before (its wires and vias, its pins), then its definitions
  foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} continue
    foreach sw [$net getSWires] { odb::dbSWire_destroy $sw }
    foreach bterm [$net getBTerms] {
      foreach bpin [$bterm getBPins] { odb::dbBPin_destroy $bpin }
    }
  }
  pdngen -reset
  foreach inst $insts {
    set ib [$inst getBBox]
    create_obstruction -layer $stripe_layer -region [list [expr {double([$ib xMin]) / $dbu}] \
      [expr {double([$ib yMin]) / $dbu}] [expr {double([$ib xMax]) / $dbu}] [expr {double([$ib yMax]) / $dbu}]]
  }
  uplevel #0 [list source $pdn_script]
  pdngen
  return [fl_check_grid_keepouts $insts $rail_layer $stripe_layer]
}
