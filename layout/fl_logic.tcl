# flboost logic cells: the inverter and the tie cells, three sites each, one gate line between
# two contact columns (c0 a source, c1 a drain). Sourced after layout/fl_template.tcl.
# Each draws into the cell fl::begin started (three sites):
#   fl::inverter WN WP        Y = !A: NMOS WN in the lower row, PMOS WP under the VDD rail, their
#                             drains joined in the lower gap on the pin Y (a Metal1 bar on the
#                             track y 1.68); the gate line runs on in GatPoly through the rail (a
#                             gap in the n-tap strip) to its poly contact under the pin A, a bar on
#                             the track y 4.62 in the otherwise empty upper half.
#   fl::tie hi|lo WD WO       no gate on a rail: a diode-connected device of width WD holds the
#                             inner node n0 near its rail, the output device of width WO (gate n0)
#                             drives the pin from the other rail.
#                             hi: NMOS diode in the lower row (n0 low, its poly contact in the
#                                 lower gap), PMOS over the VDD rail drives L_HI, a bar on the
#                                 track y 5.88 over it.
#                             lo: PMOS diode under the VDD rail (n0 high, poly contact in the lower
#                                 gap), NMOS in the upper row drives L_LO, a bar on y 5.88 under it.
# Every signal pin is a Metal1 bar over both inner tracks (x 0.48 and 0.96), so a router has two
# on-grid Via1 places on it; Metal2 and above stay free.
# Devices sit off the kit's bands (the lower row's NMOS top at 1.44, PMOS top at 3.29) and the
# pins run across the cell, so the cells do not repeat the kit's inverter or ties (make xor).
# Marks (fl::mark): inner_cut (the Metal1 joining the inner node: the output drains for the
# inverter, n0 for the ties), m1_gap / m1_gap_ok (a box widening a source strip toward the drain
# strip beside it, leaving 0.175 / 0.180 um).

namespace eval fl {
    # Cell y plan of the logic cells
    variable LG [dict create \
        c0 0.465  c1 0.975  nt 1.44  ub 6.12  pbl 2.06  ptl 3.29  pbu 4.27  ptu 5.50 \
        pcy 1.68  gb0 1.575 gb1 1.785  ia 4.62  ib0 4.515 ib1 4.725  tb0 5.775 tb1 5.985 \
        xb0 0.30  xb1 1.14]
    #   c0, c1  contact columns, the gate line between them in the cell's middle (fl::logic_begin
    #           sets them, and xb0..xb1, from the cell's width)
    #   nt, ub  lower-row NMOS top / upper-row NMOS bottom (NW.d); pbl..ptl, pbu..ptu the PMOS
    #           bands under / over the rail (gate pSD 0.30 past them stays 0.03 off the n-tap)
    #   pcy     poly contact in the lower gap; gb0..gb1 the Y bar (track y 1.68)
    #   ia, ib0..ib1  the inverter's A contact and bar (track y 4.62)
    #   tb0..tb1 a tie's output bar (track y 5.88); xb0..xb1 the bars' x extent
}

# Common frame, in the cell fl::begin started (three sites or more; the devices in its middle):
# the gate line's x and the columns (set in fl::LG), rails, taps (n-tap broken where the line
# crosses the rail), NWell, the kit's pSD band.
proc fl::logic_begin {} {
    if {$fl::W < 3 * $fl::GRID - 1e-6} { error "$fl::NAME: a logic cell takes three sites at least" }
    set g [expr {round($fl::W / 2.0 / 0.005) * 0.005}]
    dict set fl::LG c0 [expr {$g - 0.255}]
    dict set fl::LG c1 [expr {$g + 0.255}]
    dict set fl::LG xb0 [expr {$g - 0.42}]
    dict set fl::LG xb1 [expr {$g + 0.42}]
    return $g
}
proc fl::logic_end {g} {
    set hw [expr {$fl::GL / 2.0}]
    fl::rails
    fl::taps [list [list [expr {$g - $hw - 0.07}] [expr {$g + $hw + 0.07}]]]
    fl::nwell
    fl::psd_band
}

# A finger of kind nmos | pmos between the two columns over y0..y1, with its contacts; returns
# {{c0 strip} {c1 strip}} (Metal1 y extents).
proc fl::logic_finger {kind y0 y1} {
    dict with fl::LG {}
    set diff [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    set ct [expr {$kind eq "nmos" ? "ndc" : "pdc"}]
    fl::rect $diff [expr {$c0 - 0.15}] $y0 [expr {$c1 + 0.15}] $y1
    set out {}
    foreach xc [list $c0 $c1] {
        set m [fl::cut_column $ct $xc $y0 $y1 0.16]
        if {![llength $m]} { error "finger $kind $y0 .. $y1: no contact fits" }
        lappend out $m
    }
    return $out
}

# Check that every signal pin's bar offers Via1 places at two x positions.
proc fl::logic_access {name pins} {
    foreach {pin box} $pins {
        set xs [lsort -unique -real [lmap pt [fl::access_points [list $box]] {lindex $pt 0}]]
        puts "PIN_ACCESS $name $pin [llength $xs] x: $xs"
        if {[llength $xs] < 2} { error "$name: pin $pin has on-grid access at [llength $xs] x position(s)" }
    }
}

# Y = !A, NMOS wn, PMOS wp.
proc fl::inverter {wn wp} {
    set name $fl::NAME
    set g [fl::logic_begin]
    dict with fl::LG {}
    set hw [expr {$fl::GL / 2.0}]
    if {$wn > 0.96 + 1e-6 || $wp > $ptl - $pbl + 1e-6} { error "$name: device too wide" }
    set n [fl::logic_finger nmos [expr {$nt - $wn}] $nt]
    set p [fl::logic_finger pmos [expr {$ptl - $wp}] $ptl]
    # gate line: NMOS, PMOS, through the rail to the A contact
    fl::gate_line $g [expr {$nt - $wn - $fl::GEXT}] [expr {$ia + 0.15}] \
        [list [list nmos [expr {$nt - $wn}] $nt] [list pmos [expr {$ptl - $wp}] $ptl]]
    # sources to the rails
    fl::m1 [expr {$c0 - 0.08}] 0 [expr {$c0 + 0.08}] [lindex $n 0 1]
    fl::m1 [expr {$c0 - 0.08}] [lindex $p 0 0] [expr {$c0 + 0.08}] $fl::ROW
    # drains: lower row up to the Y bar, the bar, then up to the PMOS drain (the inner cut)
    fl::m1 [expr {$c1 - 0.08}] [lindex $n 1 1] [expr {$c1 + 0.08}] $gb1
    set ybox [list $xb0 $gb0 $xb1 $gb1]
    fl::m1 {*}$ybox
    fl::m1 [expr {$c1 - 0.08}] $gb1 [expr {$c1 + 0.08}] [lindex $p 1 0]
    fl::mark inner_cut m1 [expr {$c1 - 0.08}] [expr {$gb1 + 0.01}] [expr {$c1 + 0.08}] [expr {[lindex $p 1 0] - 0.01}]
    # A: poly contact on the line, the bar over it
    fl::rect poly [expr {$g - 0.15}] [expr {$ia - 0.15}] [expr {$g + 0.15}] [expr {$ia + 0.15}]
    fl::cut pc $g $ia
    set abox [list $xb0 $ib0 $xb1 $ib1]
    fl::m1 {*}$abox
    # M1.b marks: a source strip widened toward the drain strip beside it, in the PMOS (0.175)
    # and in the NMOS (0.180)
    set ym0 [expr {[lindex $p 0 0] + 0.10}]
    fl::mark m1_gap m1 [expr {$c0 + 0.08}] $ym0 [expr {$c1 - 0.08 - 0.175}] [expr {$ym0 + 0.30}]
    set ym0 [expr {[lindex $n 1 0] + 0.05}]
    fl::mark m1_gap_ok m1 [expr {$c0 + 0.08}] $ym0 [expr {$c1 - 0.08 - 0.180}] [expr {$ym0 + 0.30}]
    fl::logic_end $g
    fl::pin A 1 {*}$abox input
    fl::pin Y 2 {*}$ybox output
    fl::supply_pins 3 4
    fl::logic_access $name [list A $abox Y $ybox]
}

# Tie cell: kind hi (pin L_HI) or lo (pin L_LO); diode width wd, output device width wo.
proc fl::tie {kind wd wo} {
    set name $fl::NAME
    set g [fl::logic_begin]
    property LEFclass [expr {$kind eq "hi" ? "CORE TIEHIGH" : "CORE TIELOW"}]
    dict with fl::LG {}
    set hw [expr {$fl::GL / 2.0}]
    if {$kind eq "hi"} {
        # diode: NMOS in the lower row at the gap side; output: PMOS over the rail
        set dk nmos; set dy0 [expr {$nt - $wd}]; set dy1 $nt
        set ok pmos; set oy0 $pbu; set oy1 [expr {$pbu + $wo}]
        if {$wd > 0.96 + 1e-6 || $wo > $ptu - $pbu + 1e-6} { error "$name: device too wide" }
        set pin L_HI
    } else {
        # diode: PMOS under the rail at the gap side; output: NMOS in the upper row
        set dk pmos; set dy0 $pbl; set dy1 [expr {$pbl + $wd}]
        set ok nmos; set oy0 $ub; set oy1 [expr {$ub + $wo}]
        if {$wd > $ptl - $pbl + 1e-6 || $wo > 0.96 + 1e-6} { error "$name: device too wide" }
        set pin L_LO
    }
    set d [fl::logic_finger $dk $dy0 $dy1]
    set o [fl::logic_finger $ok $oy0 $oy1]
    fl::gate_line $g [expr {min($dy0 - $fl::GEXT, $oy0 - $fl::GEXT, $pcy - 0.15)}] [expr {max($dy1, $oy1) + $fl::GEXT}] \
        [list [list $dk $dy0 $dy1] [list $ok $oy0 $oy1]]
    # n0: the diode's drain (c1) to a poly contact on the line in the lower gap
    fl::pcont $g $pcy h
    if {$kind eq "hi"} {
        fl::m1 [expr {$c1 - 0.08}] [lindex $d 1 1] [expr {$c1 + 0.08}] [expr {$pcy + 0.08}]
    } else {
        fl::m1 [expr {$c1 - 0.08}] [expr {$pcy - 0.08}] [expr {$c1 + 0.08}] [lindex $d 1 0]
    }
    # the contact's Metal1 reaches the drain strip through a bridge: the inner cut
    fl::m1 [expr {$g + 0.13}] [expr {$pcy - 0.08}] [expr {$c1 - 0.08}] [expr {$pcy + 0.08}]
    fl::mark inner_cut m1 [expr {$g + 0.13 + 0.005}] [expr {$pcy - 0.10}] [expr {$c1 - 0.08 - 0.005}] [expr {$pcy + 0.10}]
    # sources: diode and output device to their rails
    if {$kind eq "hi"} {
        fl::m1 [expr {$c0 - 0.08}] 0 [expr {$c0 + 0.08}] [lindex $d 0 1]
        fl::m1 [expr {$c0 - 0.08}] $fl::ROW [expr {$c0 + 0.08}] [lindex $o 0 1]
        # output drain up to the bar
        fl::m1 [expr {$c1 - 0.08}] [lindex $o 1 0] [expr {$c1 + 0.08}] $tb1
    } else {
        fl::m1 [expr {$c0 - 0.08}] [lindex $d 0 0] [expr {$c0 + 0.08}] $fl::ROW
        fl::m1 [expr {$c0 - 0.08}] [lindex $o 0 0] [expr {$c0 + 0.08}] $fl::H
        # output drain down to the bar
        fl::m1 [expr {$c1 - 0.08}] $tb0 [expr {$c1 + 0.08}] [lindex $o 1 1]
    }
    set tbox [list $xb0 $tb0 $xb1 $tb1]
    fl::m1 {*}$tbox
    # M1.b marks: a source strip widened toward the drain strip beside it, at the output device
    # (0.175) and at the diode (0.180, where both strips run beside the diode)
    set ym0 [expr {[lindex $o 0 0] + 0.05}]
    fl::mark m1_gap m1 [expr {$c0 + 0.08}] $ym0 [expr {$c1 - 0.08 - 0.175}] [expr {$ym0 + 0.30}]
    set ym0 [expr {max([lindex $d 0 0], [lindex $d 1 0]) + 0.01}]
    set ym1 [expr {min([lindex $d 0 1], [lindex $d 1 1]) - 0.01}]
    fl::mark m1_gap_ok m1 [expr {$c0 + 0.08}] $ym0 [expr {$c1 - 0.08 - 0.180}] $ym1
    fl::logic_end $g
    fl::pin $pin 1 {*}$tbox output
    fl::supply_pins 2 3
    fl::logic_access $name [list $pin $tbox]
}
