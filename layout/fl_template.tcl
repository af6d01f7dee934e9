# flboost cell template: Magic Tcl procedures for double-height cells on IHP SG13G2.
#
# The template's facts (KEY names below) are read from config/template.env, the one place they
# are stated. One cell = two kit rows (2 x ROW_H) on the SITE_W grid, CELL_H high:
#   y = 0       VSS rail (Metal1, RAIL_W wide, centred on the edge), p-tap strip under it
#   y = ROW_H   VDD rail shared by both rows, n-tap strip under it, NWell around it
#   y = CELL_H  VSS rail, p-tap strip under it
# Row 0 (bottom) is drawn as the kit draws a row; row 1 (top) is its mirror about y = ROW_H,
# so PMOS sit next to the middle rail and NMOS next to the outer rails.
# All numbers are microns. Procedures take row-local y (0 = the row's VSS edge) and a row
# index, so a device is described once and lands in either row.
#
# Rules of the template that make any two cells abut (mirrored or not, and next to kit cells):
#  - every flboost cell carries its own substrate and well taps under the rails (tap policy);
#  - NWell band spans y NWELL_Y0 .. CELL_H - NWELL_Y0 and reaches NWELL_EXT past both cell
#    edges (as the kit);
#  - PMOS Activ stays at least PACTIV_EDGE from the cell edges. Magic derives pSD from it
#    (0.18 um past p+ Activ, 0.30 um past PMOS gates), so our pSD keeps 0.47 um from the edge:
#    the 0.31 um pSD space (pSD.b) to the up to 0.16 um a kit cell's pSD band reaches across it.
#    (A band reaching the edge would merge with ours but leave pSD.b notches against the kit's
#    drawn band, because Magic's pSD is higher over gates than over source/drain.)
#  - Metal1 other than the rails stays M1_EDGE inside the cell edges; Activ other than the tap
#    strips ACTIV_EDGE (kit cells bring Activ to 0.11 um of their edge).

namespace eval fl {
    # KEY=VALUE lines of an .env file as a dict; blank lines and # comments skipped.
    proc read_env {path} {
        set f [open $path]
        set out {}
        foreach line [split [read $f] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set i [string first = $line]
            dict set out [string range $line 0 [expr {$i - 1}]] [string range $line [expr {$i + 1}] end]
        }
        close $f
        return $out
    }
    # root = parent of layout/, wherever the template is sourced from
    variable TEMPLATE [read_env [file join [file dirname [file dirname [file normalize [info script]]]] \
        config template.env]]
    variable W 0                                 ;# cell width
    variable H [dict get $TEMPLATE CELL_H]       ;# cell height
    variable ROW [dict get $TEMPLATE ROW_H]      ;# kit row height
    variable GRID [dict get $TEMPLATE SITE_W]    ;# site width
    variable SITE [dict get $TEMPLATE SITE_NAME]
    variable RAIL_HW [expr {[dict get $TEMPLATE RAIL_W] / 2.0}]   ;# rail half-width
    variable NWELL_Y0 [dict get $TEMPLATE NWELL_Y0]
    variable NWELL_EXT [dict get $TEMPLATE NWELL_EXT]
    # Row-local device bands (row 0 coordinates; the kit's own inverter is the ruler).
    variable N_Y0 0.59    ;# NMOS Activ bottom
    variable N_Y1 1.33    ;# NMOS Activ top (0.74 um finger)
    variable P_Y0 2.075   ;# PMOS Activ bottom
    variable P_Y1 3.195   ;# PMOS Activ top (1.12 um finger)
    variable GEXT 0.18    ;# GatPoly end cap past Activ
    variable CW   0.16    ;# Cont size
    variable CS   0.18    ;# Cont space
    variable CENC 0.07    ;# Activ / GatPoly enclosure of Cont
    variable MENC 0.05    ;# Metal1 end enclosure of Cont
    variable GC   0.11    ;# Cont to gate space
    variable GL   0.13    ;# gate length
    variable PITCH 0.51   ;# finger pitch: Cont + 2 x Cont-to-gate + gate
    variable MARKS {}     ;# named boxes for the tests' damages (fl::mark)
    variable HINTS {}     ;# mask-hint boxes of the cell (fl::hint), {layer x1 y1 x2 y2} each
    variable NAME {}      ;# the cell fl::begin started
}

# Row-local y to cell y. Row 1 is mirrored about the middle rail.
proc fl::ry {row y} {
    if {$row == 0} { return $y }
    return [expr {$fl::H - $y}]
}

# Paint a rectangle given in cell coordinates (corners in any order).
proc fl::rect {type x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box values $xa $ya $xb $yb
    paint $type
}

# Paint a rectangle given in row-local y.
proc fl::rrect {type row x1 y1 x2 y2} {
    fl::rect $type $x1 [fl::ry $row $y1] $x2 [fl::ry $row $y2]
}

# Start a new cell of the given width in sites.
proc fl::begin {name sites} {
    set fl::W [expr {$sites * $fl::GRID}]
    set fl::MARKS {}
    set fl::HINTS {}
    set fl::NAME $name
    load $name -silent
    box values 0 0 0 0
    select top cell
    erase *
    property FIXED_BBOX "0 0 $fl::W $fl::H"
    property LEFclass CORE
    property LEFsite $fl::SITE
    property LEFsymmetry "X Y"
}

# Metal1 rails, RAIL_W wide and centred on the cell edges and on the middle.
proc fl::rails {} {
    set W $fl::W
    set hw $fl::RAIL_HW
    fl::rect m1 0 -$hw $W $hw
    fl::rect m1 0 [expr {$fl::ROW - $hw}] $W [expr {$fl::ROW + $hw}]
    fl::rect m1 0 [expr {$fl::H - $hw}] $W [expr {$fl::H + $hw}]
}

# NWell band around the middle rail, past both cell edges as the kit's cells do.
proc fl::nwell {} {
    set ext $fl::NWELL_EXT
    fl::rect nwell -$ext $fl::NWELL_Y0 [expr {$fl::W + $ext}] [expr {$fl::H - $fl::NWELL_Y0}]
}

# Tap strips under the rails: p-tap (psd) under both VSS rails, n-tap (nsd) under VDD.
# Strips run edge to edge so neighbours merge. gaps: list of {x1 x2} openings in the n-tap
# strip, where GatPoly crosses the middle rail from one row to the other.
# Contacts sit on the site grid (x = 0.16 + k SITE_W), one per site, skipping the gaps.
proc fl::taps {{gaps {}}} {
    set W $fl::W
    foreach yc [list 0 $fl::H] {
        fl::rect psd 0 [expr {$yc - 0.15}] $W [expr {$yc + 0.15}]
        for {set x 0.16} {$x + 0.16 <= $W - 0.16 + 1e-6} {set x [expr {$x + $fl::GRID}]} {
            fl::rect psc $x [expr {$yc - 0.08}] [expr {$x + 0.16}] [expr {$yc + 0.08}]
        }
    }
    # n-tap strip in pieces between the gaps
    set yc $fl::ROW
    set pieces {}
    set x0 0
    foreach g [lsort -real -index 0 $gaps] {
        lappend pieces [list $x0 [lindex $g 0]]
        set x0 [lindex $g 1]
    }
    lappend pieces [list $x0 $W]
    foreach p $pieces {
        lassign $p a b
        if {$b - $a < 0.30} continue
        fl::rect nsd $a [expr {$yc - 0.15}] $b [expr {$yc + 0.15}]
        for {set x 0.16} {$x + 0.16 <= $W - 0.16 + 1e-6} {set x [expr {$x + $fl::GRID}]} {
            if {$x >= $a + 0.07 - 1e-6 && $x + 0.16 <= $b - 0.07 + 1e-6} {
                fl::rect nsc $x [expr {$yc - 0.08}] [expr {$x + 0.16}] [expr {$yc + 0.08}]
            }
        }
    }
}

# Contact column centres for a multi-finger device whose Activ starts at x0:
# nf fingers give nf+1 contact columns.
proc fl::columns {x0 nf} {
    set c [expr {$x0 + $fl::CENC + $fl::CW/2.0}]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend out [expr {$c + $k*$fl::PITCH}]
    }
    return $out
}

# Gate centres for the same device.
proc fl::gates {x0 nf} {
    set out {}
    foreach c [lrange [fl::columns $x0 $nf] 0 end-1] {
        lappend out [expr {$c + $fl::CW/2.0 + $fl::GC + $fl::GL/2.0}]
    }
    return $out
}

# Right end of the Activ of such a device.
proc fl::activ_end {x0 nf} {
    return [expr {[lindex [fl::columns $x0 $nf] end] + $fl::CW/2.0 + $fl::CENC}]
}

# A column of diffusion contacts over the band y0..y1 (row-local), centred in x at xc,
# with a Metal1 strip 0.26 um wide enclosing the cuts by 0.05 um. Returns the strip's
# row-local y extent {ylo yhi}.
proc fl::contact_column {ctype row xc y0 y1} {
    set span [expr {$y1 - $y0 - 2*$fl::CENC}]
    set n [expr {int(floor(($span + $fl::CS) / ($fl::CW + $fl::CS) + 1e-6))}]
    set used [expr {$n*$fl::CW + ($n-1)*$fl::CS}]
    set yb [expr {$y0 + ($y1 - $y0 - $used)/2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set ya [expr {$yb + $i*($fl::CW + $fl::CS)}]
        fl::rrect $ctype $row [expr {$xc - 0.08}] $ya [expr {$xc + 0.08}] [expr {$ya + $fl::CW}]
    }
    set mlo [expr {$yb - $fl::MENC}]
    set mhi [expr {$yb + $used + $fl::MENC}]
    fl::rrect m1 $row [expr {$xc - 0.13}] $mlo [expr {$xc + 0.13}] $mhi
    return [list $mlo $mhi]
}

# A multi-finger MOS in one row. kind: n | p. x0: Activ left edge. nf: fingers.
# Gates are drawn only over the Activ plus the end cap on the rail side; the caller
# joins them (fl::gate_bar) and extends them (fl::poly).
# Returns a dict: columns (x centres), gates (x centres), strips (Metal1 y extents).
proc fl::mos {kind row x0 nf} {
    if {$kind eq "n"} {
        set y0 $fl::N_Y0; set y1 $fl::N_Y1; set diff ndiff; set fet nmos; set ct ndc
    } else {
        set y0 $fl::P_Y0; set y1 $fl::P_Y1; set diff pdiff; set fet pmos; set ct pdc
    }
    fl::rrect $diff $row $x0 $y0 [fl::activ_end $x0 $nf] $y1
    set strips {}
    foreach xc [fl::columns $x0 $nf] {
        lappend strips [fl::contact_column $ct $row $xc $y0 $y1]
    }
    foreach xg [fl::gates $x0 $nf] {
        fl::rrect $fet $row [expr {$xg - $fl::GL/2.0}] $y0 [expr {$xg + $fl::GL/2.0}] $y1
        # end cap and the stretch to the middle of the row, where gates are joined
        if {$kind eq "n"} {
            fl::rrect poly $row [expr {$xg - $fl::GL/2.0}] [expr {$y0 - $fl::GEXT}] \
                [expr {$xg + $fl::GL/2.0}] $y0
            fl::rrect poly $row [expr {$xg - $fl::GL/2.0}] $y1 \
                [expr {$xg + $fl::GL/2.0}] 1.70
        } else {
            fl::rrect poly $row [expr {$xg - $fl::GL/2.0}] $y1 \
                [expr {$xg + $fl::GL/2.0}] [expr {$y1 + $fl::GEXT}]
            fl::rrect poly $row [expr {$xg - $fl::GL/2.0}] 1.60 \
                [expr {$xg + $fl::GL/2.0}] $y0
        }
    }
    return [dict create columns [fl::columns $x0 $nf] gates [fl::gates $x0 $nf] strips $strips]
}

# Horizontal GatPoly bar in the gap between NMOS and PMOS of a row, joining gates.
proc fl::gate_bar {row xa xb} {
    fl::rrect poly $row $xa 1.60 $xb 1.80
}

# Vertical GatPoly in row-local y of a row (for risers and extensions).
proc fl::poly {row xc y0 y1 {w 0.13}} {
    fl::rrect poly $row [expr {$xc - $w/2.0}] $y0 [expr {$xc + $w/2.0}] $y1
}

# Poly contact centred at (xc, cell y yc) with a GatPoly pad and a Metal1 pad of the
# given size (Metal1 area >= 0.09 um^2 for a lone pad).
proc fl::polycontact {xc yc {mw 0.26} {mh 0.26}} {
    fl::rect poly [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
    fl::rect pc [expr {$xc - 0.08}] [expr {$yc - 0.08}] [expr {$xc + 0.08}] [expr {$yc + 0.08}]
    fl::rect m1 [expr {$xc - $mw/2.0}] [expr {$yc - $mh/2.0}] [expr {$xc + $mw/2.0}] [expr {$yc + $mh/2.0}]
}

# Metal1 in cell coordinates.
proc fl::m1 {x1 y1 x2 y2} { fl::rect m1 $x1 $y1 $x2 $y2 }

# Metal1 in row-local coordinates.
proc fl::rm1 {row x1 y1 x2 y2} { fl::rrect m1 $row $x1 $y1 $x2 $y2 }

# Join a contact strip to the row's rail: VSS (n) runs to the outer edge, VDD (p) to the middle.
proc fl::strap_to_rail {kind row xc strip} {
    lassign $strip lo hi
    if {$kind eq "n"} {
        fl::rm1 $row [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] $hi
    } else {
        fl::rm1 $row [expr {$xc - 0.13}] $lo [expr {$xc + 0.13}] $fl::ROW
    }
}

# A pin: label on Metal1 over the box, made a port with the given index and LEF use.
proc fl::pin {name index x1 y1 x2 y2 {dir input} {use signal}} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 center m1
    select area label
    port make $index
    port class $dir
    port use $use
}

# Supply pins: VSS on both outer rails (one port, two shapes), VDD on the middle rail.
proc fl::supply_pins {vdd_index vss_index} {
    set W $fl::W
    set hw $fl::RAIL_HW
    fl::pin VDD $vdd_index 0 [expr {$fl::ROW - $hw}] $W [expr {$fl::ROW + $hw}] inout power
    fl::pin VSS $vss_index 0 -$hw $W $hw inout ground
    fl::pin VSS $vss_index 0 [expr {$fl::H - $hw}] $W [expr {$fl::H + $hw}] inout ground
}

# Name a box of one layer (cell coordinates) that a test damages: an inner node's only
# connection, a capacitor plate's only contact. The generator that draws a shape knows where it
# is, so no test keeps coordinates of a layout that a parameter can move. fl::finish writes the
# marks to build/layout/<cell>.marks, one "name layer x1 y1 x2 y2" line each; a test that cuts
# a mark must still see its check fail, so a mark that missed its shape shows up there.
proc fl::mark {name layer x1 y1 x2 y2} {
    lappend fl::MARKS [list $name $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

# Write the cell: Magic database and GDS into the build folder, and its marks.
proc fl::finish {name builddir} {
    select top cell
    file mkdir $builddir/mag $builddir/gds $builddir/layout
    set f [open $builddir/layout/$name.marks w]
    foreach m $fl::MARKS { puts $f [join [lmap v $m {expr {[string is double $v] ? [format %.3f $v] : $v}}] " "] }
    close $f
    # save from inside the folder so the cell keeps its plain name
    set here [pwd]
    cd $builddir/mag
    save $name
    fl::save_hints $name.mag
    gds write $builddir/gds/$name.gds
    cd $here
}

# ==== Folded cells: the kit's pSD band, generic devices and contacts =========================
# Used by layout/fl_plain.tcl (the tapered plain buffers) and layout/fl_logic.tcl (inverter and
# ties). Coordinates here are cell coordinates (um) unless a name says "row".

namespace eval fl {
    variable PSD_Y0 [dict get $TEMPLATE KIT_PSD_Y0]        ;# kit pSD band, row-local
    variable PSD_Y1 [dict get $TEMPLATE KIT_PSD_Y1]
    variable PSD_EXT [dict get $TEMPLATE KIT_PSD_EXT]
    variable PSD_ZONE_EDGE [dict get $TEMPLATE PSD_ZONE_EDGE]
    variable ACTIV_EDGE [dict get $TEMPLATE ACTIV_EDGE]
    variable M1_EDGE [dict get $TEMPLATE M1_EDGE]
    variable SDX 0.23     ;# Activ source/drain extension past a gate (Act.c)
    variable NARROW 0.12  ;# Activ past a contact column's centre where it holds no contact:
                          ;# 0.31 past the gate on its side (>= Act.c), 0.07 from the next
                          ;# gate (Gat.d), so a neighbour finger may end there with its poly
                          ;# running on (GatPoly end cap beside it)
    variable CNT_ACT 0.14 ;# Cont on GatPoly to Activ (Cnt.e)
}

# A mask hint: a box of a mask layer (Magic's cifoutput layer name, e.g. PSD) that the GDS
# gets besides what Magic derives from the layout. Magic 8.3 keeps MASKHINTS_<layer> as a cell
# property: set here for the GDS written in this session; fl::finish writes it into the .mag
# (Magic saves it empty), so the saved cell gives the same GDS.
proc fl::hint {layer x1 y1 x2 y2} {
    lappend fl::HINTS [list $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    set vals {}
    foreach h $fl::HINTS {
        if {[lindex $h 0] eq $layer} { lappend vals {*}[lrange $h 1 4] }
    }
    property MASKHINTS_$layer [join $vals " "]
}

# Rewrite the MASKHINTS_ lines of a saved .mag from fl::HINTS (internal units, as Magic reads them).
proc fl::save_hints {magfile} {
    if {[llength $fl::HINTS] == 0} return
    set f [open $magfile]; set text [read $f]; close $f
    # the file's unit: magscale 1 2 means half of a lambda of 0.01 um
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} { set unit [expr {0.01 * $a / $b}] }
    set lines {}
    foreach layer [lsort -unique [lmap h $fl::HINTS {lindex $h 0}]] {
        set vals {}
        foreach h $fl::HINTS {
            if {[lindex $h 0] ne $layer} continue
            foreach v [lrange $h 1 4] { lappend vals [expr {round($v / $unit)}] }
        }
        lappend lines "string MASKHINTS_$layer [join $vals { }]"
    }
    set out {}
    foreach line [split $text \n] {
        if {[string match "string MASKHINTS_*" $line]} continue
        if {$line eq "<< end >>" && [llength $lines]} {
            if {[lsearch -exact $out "<< properties >>"] < 0} { lappend out "<< properties >>" }
            lappend out {*}$lines
            set lines {}
        }
        lappend out $line
    }
    set f [open $magfile w]; puts -nonewline $f [join $out \n]; close $f
}

# The kit's pSD band in both rows (config/template.env KIT_PSD_*): row-local y PSD_Y0 .. PSD_Y1,
# PSD_EXT past both edges. A kit neighbour's band then merges with ours, and our PMOS Activ
# needs keep only ACTIV_EDGE from the edges. The bands stop where the kit's do (0.03 from the
# n-tap Activ under the VDD rail); pSD between them keeps PSD_ZONE_EDGE from the edges.
proc fl::psd_band {} {
    set e $fl::PSD_EXT
    foreach row {0 1} {
        fl::hint PSD -$e [fl::ry $row $fl::PSD_Y0] [expr {$fl::W + $e}] [fl::ry $row $fl::PSD_Y1]
    }
}

# A contact of the given type (ndc pdc psc nsc pc) centred at (x, y).
proc fl::cut {type x y} {
    fl::rect $type [expr {$x - $fl::CW/2.0}] [expr {$y - $fl::CW/2.0}] [expr {$x + $fl::CW/2.0}] [expr {$y + $fl::CW/2.0}]
}

# Contacts in a column at x over the Activ span ylo..yhi (Cnt.c 0.07 inside it, Cnt.b pitch,
# centred), and a Metal1 strip over them mw wide with 0.05 end caps. Returns {mlo mhi}, the
# strip's y extent; no contact (and no strip) when the span holds none: returns {}.
proc fl::cut_column {type x ylo yhi {mw 0.16}} {
    set span [expr {$yhi - $ylo - 2*$fl::CENC}]
    set n [expr {int(floor(($span + $fl::CS) / ($fl::CW + $fl::CS) + 1e-6))}]
    if {$n < 1} { return {} }
    set used [expr {$n*$fl::CW + ($n-1)*$fl::CS}]
    # on the 5 nm grid
    set yb [expr {round(($ylo + ($yhi - $ylo - $used)/2.0) / 0.005) * 0.005}]
    for {set i 0} {$i < $n} {incr i} {
        set yc [expr {$yb + $i*($fl::CW + $fl::CS) + $fl::CW/2.0}]
        fl::cut $type $x $yc
    }
    set mlo [expr {$yb - $fl::MENC}]
    set mhi [expr {$yb + $used + $fl::MENC}]
    fl::m1 [expr {$x - $mw/2.0}] $mlo [expr {$x + $mw/2.0}] $mhi
    return [list $mlo $mhi]
}

# A poly contact at (x, y): GatPoly pad 0.30 square, Metal1 over the cut with its 0.05 end caps
# left and right (dir h: 0.26 x 0.16) or above and below (dir v: 0.16 x 0.26).
proc fl::pcont {x y {dir h}} {
    fl::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    fl::cut pc $x $y
    if {$dir eq "h"} {
        fl::m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        fl::m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# A gate line at x: GatPoly from ylo to yhi, a transistor (nmos | pmos) over each of the fets,
# {kind y0 y1} each (the Activ under it, drawn by the caller), GatPoly elsewhere.
proc fl::gate_line {x ylo yhi fets} {
    set hw [expr {$fl::GL / 2.0}]
    set y $ylo
    foreach f [lsort -real -index 1 $fets] {
        lassign $f kind y0 y1
        if {$y0 > $y + 1e-6} { fl::rect poly [expr {$x - $hw}] $y [expr {$x + $hw}] $y0 }
        fl::rect $kind [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1
        set y $y1
    }
    if {$yhi > $y + 1e-6} { fl::rect poly [expr {$x - $hw}] $y [expr {$x + $hw}] $yhi }
}

# Where a layout's Metal1 offers a router Via1 (0.29 x 0.21 enclosure either way) on the track
# grid (x = k SITE_W, y = k 0.42): the grid points whose enclosure fits in one of the boxes.
# boxes: Metal1 rectangles of one pin. Returns a list of {x y}.
proc fl::access_points {boxes} {
    set out {}
    for {set i 1} {$i * $fl::GRID < $fl::W - 1e-6} {incr i} {
        set x [expr {$i * $fl::GRID}]
        for {set j 0} {$j * 0.42 <= $fl::H + 1e-6} {incr j} {
            set y [expr {$j * 0.42}]
            foreach b $boxes {
                lassign $b x1 y1 x2 y2
                set ok 0
                foreach {hx hy} {0.145 0.105 0.105 0.145} {
                    if {$x - $hx >= $x1 - 1e-6 && $x + $hx <= $x2 + 1e-6 && $y - $hy >= $y1 - 1e-6 && $y + $hy <= $y2 + 1e-6} { set ok 1 }
                }
                if {$ok} { lappend out [list $x $y]; break }
            }
        }
    }
    return $out
}
