# flboost tapered two-stage plain buffer: one procedure, fl::plain N, lays out the buffer of
# drive N (X = A, fl::PLAIN's sizes) in the cell the cell script began (fl::begin NAME SITES).
# Sourced after layout/fl_template.tcl.
#
# Floorplan (cell coordinates, um; rows as the template has them: VSS y = 0, VDD y = 3.78, VSS
# y = 7.56). Vertical gate lines on the 0.51 um column pitch, each one net over its length:
#   - k1 first-stage lines (gate A) on the left, k2 output lines (gate n1) on the right; the
#     column between the blocks (the "boundary") is a source of both stages.
#   - NMOS fingers stay within 0.48 .. 1.44 of a row (NFET gates 0.33 from the p-tap strips, the
#     next row's too under a shared rail; NW.d from the NWell): 0.96 um at most, so the output
#     NMOS takes both rows of its lines.
#   - Output stage: on each output line an NMOS finger in the lower row, one in the upper row,
#     and a PMOS finger centred on the VDD rail that runs through it (both rows share one NWell:
#     a finger may be taller than one row's band); the last line's PMOS in two parts (under and
#     over the rail) where its pSD would come too near the edge under the rail. Drains X.
#   - First stage, two plans:
#       narrow (k1 = 1, five sites for drive 4): NMOS in the lower row (and a short one in the
#         upper row), PMOS under and over the rail; pin A a Metal1 bar in the upper gap (track
#         y 5.88); the upper PMOS drain reaches n1 by a poly contact over the first output
#         line's PMOS, the upper NMOS drain by a poly contact and a GatPoly run above it.
#       wide (k1 >= 2): NMOS in both rows; the first line's PMOS in two parts, above a strip of
#         the lower PMOS band that holds its poly contact and the pin A (track y 2.10), the other
#         lines' PMOS from the bottom of the band through the rail to its top; the lines joined
#         by a GatPoly bar in the lower gap; the upper drains reach n1 by a Metal1 bar in the
#         upper gap and a poly contact on the first output line.
#     In both, the lower drains reach the first output line's poly contact in the lower gap,
#     where a GatPoly bar joins the output lines.
#   - X: the output drains join in the lower gap on a Metal1 bar (track y 1.68), the pin X; the
#     upper drains (joined by a bar on track y 5.88 in the wide plan) join them through the PMOS
#     drain diffusion under the rail, and are a second shape of the pin.
#   - Taps: p-tap strips under both VSS rails; the n-tap strip under the VDD rail left of the
#     first first-stage line, which crosses the rail in GatPoly only (no Activ there).
#   - pSD: the kit's band in both rows (fl::psd_band): PMOS Activ keeps ACTIV_EDGE from the
#     edges; between the bands (the rail zone) only the crossing PMOS's pSD, PSD_ZONE_EDGE from
#     the edges.
# Only Metal1 and GatPoly route: no Metal2 or above in the cell.
# Marks (fl::mark): inner_cut (the lower n1 bar between the first-stage drains and the output
# gates' contact), m1_gap / m1_gap_ok (boxes widening the source strips beside the first output
# drain strip over the rail, leaving 0.175 / 0.180 um).

namespace eval fl {
    # Per drive (the width in sites is the cell script's fl::begin): the plan (below), first-stage
    # lines k1, output lines k2, and finger widths (um):
    #   fn, fnu first-stage NMOS per first-stage line, lower / upper row (0: none)
    #   fpl, fpu first-stage PMOS per line: narrow plan: the parts under / over the rail;
    #            wide plan: the first line's parts between the A strip and the rail (fpl) and
    #            over the rail (fpu); each other line one finger from above the A strip to the
    #            top of the PMOS band (fpu; fpl unused, 0)
    #   onl, onu output NMOS per output line, lower / upper row
    #   op  output PMOS per output line: one finger centred on the rail, or {lo hi} for the
    #       last line, a finger under the rail and one over it: where the last column's Activ
    #       would bring a crossing finger's pSD nearer than PSD_ZONE_EDGE to the edge
    # Output totals as sg13g2_buf_N's output stage: NMOS 2.96 / 5.92 / 11.84, PMOS 4.48 / 8.96 /
    # 17.92. First stage: the reasons are in cells/fl_bufrc_plain_N/fl_bufrc_plain_N.spice.
    variable PLAIN [dict create \
        4  [dict create plan narrow k1 1 k2 2 \
               fn {0.84} fnu {0.45} fpl {1.24} fpu {1.24} \
               onl {0.96 0.96} onu {0.52 0.52} op {2.29 {1.23 0.96}}] \
        8  [dict create plan wide k1 2 k2 4 \
               fn {0.90 0.90} fnu {0.90 0.90} fpl {0.98 0} fpu {1.24 3.44} \
               onl {0.85 0.85 0.85 0.84} onu {0.85 0.84 0.84 0} op {2.24 2.24 2.24 {1.12 1.12}}] \
        16 [dict create plan wide k1 4 k2 7 \
               fn {0.96 0.96 0.96 0.96} fnu {0.96 0.96 0.96 0.96} fpl {0.98 0 0 0} fpu {1.24 3.44 3.44 3.44} \
               onl {0.91 0.91 0.91 0.91 0.91 0.91 0.92} onu {0.91 0.91 0.91 0.91 0.91 0.91 0} \
               op {2.56 2.56 2.56 2.56 2.56 2.56 2.56}]]
    # gcs: Cont-to-gate space on the output side of the boundary (its contacts follow the first-
    # stage fingers, beside which the first output gate line runs on: Gat.d 0.07 from them).
    # Vertical plan (cell y):
    #   lt, ub  lower-row NMOS Activ top / upper-row NMOS Activ bottom (NW.d 0.31 from the NWell)
    #   nlo, nhi the NMOS fingers' other ends at most (NFET gate 0.33 from the p-tap strips)
    #   pb, pt  PMOS Activ extent (NW.c 0.31); rc the VDD rail
    #   dz0..dz1 no drain contact between (their Metal1 keeps M1.b from the VDD rail)
    #   zz0..zz1 the rail zone: pSD between the bands; an output PMOS only SDX around its gate
    #   fpu0, fpo a first-stage PMOS that does not cross ends under / starts over: its gates'
    #           pSD 0.30 past it, 0.03 from the n-tap strip (pSD.d1)
    #   g0..g1  lower gap: poly contacts and the n1 bar; xb0..xb1 the X bar (track y 1.68)
    #   u0..u1  upper gap (wide plan): the upper n1 poly contact and bar
    #   wide plan: the first line's poly contact ay (track y 2.10, 0.18 over the n1 bar) under
    #   its PMOS (from fpb: Cnt.e), the A bar ab0..ab1, first-stage source contacts from fsb
    #   (their Metal1 0.18 over the bar), the GatPoly bar joining the first-stage lines
    #   ap0..ap1 (lower gap, Gat.d 0.07 over the NMOS)
    #   narrow plan: A bar nb0..nb1 (track y 5.88) with its poly contact at ny; the upper n1
    #   contact at nu (over the first output PMOS) with its Metal1 bar; an upper-row first-stage
    #   NMOS reaches n1 by a poly contact and a GatPoly run tp0..tp1 over its end cap (0.18),
    #   0.07 over the output NMOS, 0.35 under the p-tap
    variable PL [dict create \
        gcs 0.14 \
        lt 1.44   ub 6.12   nlo 0.48  nhi 7.08  pb 2.06   pt 5.50   rc 3.78 \
        dz0 3.40  dz1 4.16  zz0 3.41  zz1 4.15  fpu0 3.30  fpo 4.26 \
        g0 1.60   g1 1.76   xb0 1.575 xb1 1.785 \
        u0 5.66   u1 5.82 \
        ay 2.10   ab0 1.995 ab1 2.205 ap0 1.51  ap1 1.64  fpb 2.32  fsb 2.365 \
        ny 5.86   nb0 5.775 nb1 5.985 nu 5.45  tp0 6.93  tp1 7.06]
}

# Span helpers: y ranges are {lo hi} lists.
proc fl::span_isect {a b} {
    set out {}
    foreach r $a { foreach s $b {
        set lo [expr {max([lindex $r 0], [lindex $s 0])}]; set hi [expr {min([lindex $r 1], [lindex $s 1])}]
        if {$hi > $lo + 1e-6} { lappend out [list $lo $hi] }
    } }
    return $out
}
proc fl::span_cut {spans lo hi} {
    set out {}
    foreach r $spans {
        lassign $r a b
        if {$a < $lo - 1e-6} { lappend out [list $a [expr {min($b, $lo)}]] }
        if {$b > $hi + 1e-6} { lappend out [list [expr {max($a, $hi)}] $b] }
    }
    return $out
}

# A drain strip at xc (half width sw) that leaves its column between ylo (the top of the strip
# below) and yhi (the bottom of the strip above) for a 0.16 um run at x ja .. ja + 0.16, with
# 0.16 um steps that cover both strips' whole width.
proc fl::plain_jog {xc sw ylo yhi ja} {
    set jb [expr {$ja + 0.16}]
    fl::m1 [expr {$xc - $sw}] [expr {$ylo - 0.16}] $jb $ylo
    fl::m1 $ja [expr {$ylo - 0.16}] $jb [expr {$yhi + 0.16}]
    fl::m1 [expr {$xc - $sw}] $yhi $jb [expr {$yhi + 0.16}]
}

# Lay out the plain buffer of drive N (fl::PLAIN) in the cell fl::begin started (its width is
# the cell script's; the columns are centred in it). Stops with an error when a size breaks the
# plan, the lines do not fit, or a signal pin offers fewer than two on-grid Via1 places
# (fl::access_points).
proc fl::plain {N} {
    set p [dict get $fl::PLAIN $N]
    dict with p {}
    dict with fl::PL {}
    set name $fl::NAME
    set W $fl::W
    set n [expr {$k1 + $k2}]
    set hw [expr {$fl::GL / 2.0}]
    set nar $fl::NARROW
    set sw 0.08   ;# half width of a contact strip
    set wide [expr {$plan eq "wide"}]
    if {!$wide && $k1 != 1} { error "$name: the narrow plan has one first-stage line" }
    foreach v {fn fnu fpl fpu} { if {[llength [set $v]] != $k1} { error "$name: $v needs $k1 values" } }
    foreach v {onl onu op} { if {[llength [set $v]] != $k2} { error "$name: $v needs $k2 values" } }
    foreach v [concat $fn $fnu $onl $onu] { if {$v > $lt - $nlo + 1e-6} { error "$name: NMOS finger $v > [expr {$lt - $nlo}]" } }

    # --- columns and gate lines ------------------------------------------------------------------
    # Gate-to-contact space GC, GC_STEP on the output side of the boundary: there the boundary's
    # contacts follow the first-stage fingers, and the first output line keeps Gat.d from them.
    set step [expr {$gcs - $fl::GC}]
    set cspan [expr {$n*$fl::PITCH + $step}]
    # the last column: its Activ ACTIV_EDGE from the edge; when its line's PMOS crosses the rail,
    # that finger's pSD there (SDX + 0.18 past the gate) PSD_ZONE_EDGE from the edge
    if {[llength [lindex $op end]] == 2} {
        set cmax [expr {$W - $fl::ACTIV_EDGE - 0.15 - $cspan}]
    } else {
        set cmax [expr {$W - $fl::PSD_ZONE_EDGE - 0.18 - $fl::SDX - $hw + ($fl::GC + $fl::CW/2.0 + $hw) - $cspan}]
    }
    set cmin 0.36
    if {$cmax < $cmin - 1e-6} { error "$name: $n gate lines do not fit in [expr {round($W / $fl::GRID)}] sites" }
    set c0 [expr {$cmin + floor(($cmax - $cmin) / 2.0 / 0.005 + 1e-6) * 0.005}]
    set cols [list $c0]
    set gates {}
    set x $c0
    for {set i 0} {$i < $n} {incr i} {
        set gl [expr {$i == $k1 ? $gcs : $fl::GC}]
        set g [expr {$x + $fl::CW/2.0 + $gl + $hw}]
        set x [expr {$g + $hw + $fl::GC + $fl::CW/2.0}]
        lappend gates $g
        lappend cols $x
    }
    set F [lrange $gates 0 [expr {$k1 - 1}]]
    set O [lrange $gates $k1 end]
    set cb [lindex $cols $k1]               ;# boundary column
    set o0 [lindex $O 0]
    set cx [lindex $cols [expr {$k1 + 1}]]  ;# first output drain column
    set role {}
    for {set j 0} {$j <= $n} {incr j} { lappend role [expr {(abs($j - $k1) % 2) ? "D" : "S"}] }

    # --- fingers: {line kind y0 y1 region} (regions L: lower row, P: PMOS, U: upper row) ----------
    set fingers {}
    for {set i 0} {$i < $k1} {incr i} {
        lappend fingers [list $i nmos [expr {$lt - [lindex $fn $i]}] $lt L]
        if {[lindex $fnu $i] > 0} {
            if {!$wide && [lindex $fnu $i] > $tp0 - 0.36 - $ub + 1e-6} { error "$name: narrow plan's upper first-stage NMOS > [expr {$tp0 - 0.36 - $ub}]" }
            lappend fingers [list $i nmos $ub [expr {$ub + [lindex $fnu $i]}] U]
        }
        if {$wide} {
            if {$i == 0} {
                # the first line: a part over the rail and one between the A strip and the rail
                if {[lindex $fpu 0] > $pt - $fpo + 1e-6} { error "$name: first line's PMOS over the rail > [expr {$pt - $fpo}]" }
                if {[lindex $fpl 0] > $fpu0 - $fpb + 1e-6} { error "$name: first line's PMOS under the rail > [expr {$fpu0 - $fpb}]" }
                lappend fingers [list 0 pmos [expr {$pt - [lindex $fpu 0]}] $pt P]
                if {[lindex $fpl 0] > 0} { lappend fingers [list 0 pmos $fpb [expr {$fpb + [lindex $fpl 0]}] P] }
            } else {
                if {$pt - [lindex $fpu $i] < $pb - 1e-6} { error "$name: first-stage PMOS [lindex $fpu $i] > [expr {$pt - $pb}]" }
                lappend fingers [list $i pmos [expr {$pt - [lindex $fpu $i]}] $pt P]
            }
        } else {
            # parts under and over the rail: pSD 0.30 past the gate stays under the n-tap's 0.03
            if {[lindex $fpl $i] > $fpu0 - $pb + 1e-6 || [lindex $fpu $i] > $pt - $fpo + 1e-6} { error "$name: first-stage PMOS part over [expr {$fpu0 - $pb}]" }
            lappend fingers [list $i pmos $pb [expr {$pb + [lindex $fpl $i]}] P]
            lappend fingers [list $i pmos [expr {$pt - [lindex $fpu $i]}] $pt P]
        }
    }
    for {set i 0} {$i < $k2} {incr i} {
        set l [expr {$k1 + $i}]
        lappend fingers [list $l nmos [expr {$lt - [lindex $onl $i]}] $lt L]
        set w [lindex $op $i]
        if {[llength $w] == 2} {
            # split (last line only): under and over the rail, their gates' pSD 0.38 apart so
            # Magic's pSD (grown and shrunk by 0.185) leaves the rail zone open
            if {$i != $k2 - 1} { error "$name: only the last output line may be split" }
            lassign $w wlo whi
            if {max($wlo, $whi) > $zz0 - 0.12 - $pb + 1e-6} { error "$name: split output PMOS part > [expr {$zz0 - 0.12 - $pb}]" }
            lappend fingers [list $l pmos [expr {$zz0 - 0.12 - $wlo}] [expr {$zz0 - 0.12}] P]
            lappend fingers [list $l pmos [expr {$zz1 + 0.12}] [expr {$zz1 + 0.12 + $whi}] P]
        } else {
            set h [expr {$w / 2.0}]
            if {$rc - $h < $pb - 1e-6} { error "$name: output PMOS $w > [expr {$pt - $pb}]" }
            lappend fingers [list $l pmos [expr {$rc - $h}] [expr {$rc + $h}] P]
        }
        if {[lindex $onu $i] > 0} { lappend fingers [list $l nmos $ub [expr {$ub + [lindex $onu $i]}] U] }
    }
    proc ranges {fingers line reg} {
        set out {}
        foreach f $fingers { if {[lindex $f 0] == $line && [lindex $f 4] eq $reg} { lappend out [lrange $f 2 3] } }
        return $out
    }

    # Activ of each finger: NARROW past its two columns; an output PMOS in the rail zone only
    # SDX past its gate (pSD there PSD_ZONE_EDGE from the edges, GatPoly crossing beside it).
    foreach f $fingers {
        lassign $f l kind y0 y1 reg
        set diff [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
        set xa [expr {[lindex $cols $l] - $nar}]
        set xb [expr {[lindex $cols [expr {$l+1}]] + $nar}]
        set g [lindex $gates $l]
        if {$reg eq "P" && $l >= $k1 && $y0 < $zz1 && $y1 > $zz0} {
            if {$y0 < $zz0} { fl::rect $diff $xa $y0 $xb $zz0 }
            if {$y1 > $zz1} { fl::rect $diff $xa $zz1 $xb $y1 }
            fl::rect $diff [expr {$g - $hw - $fl::SDX}] $zz0 [expr {$g + $hw + $fl::SDX}] $zz1
        } else {
            fl::rect $diff $xa $y0 $xb $y1
        }
    }

    # --- contact columns ----------------------------------------------------------------------
    # Spans per column and region: where both neighbour lines have a finger (interior columns),
    # its only finger (outer columns), the first-stage fingers at the boundary (the lower and
    # upper rows: whichever side has one). Drain contacts keep out of dz0..dz1; source contacts
    # may sit under the rail except in the outer columns (their pSD near the edges). Wide plan:
    # first-stage drains have PMOS contacts over the rail only, their lower part joins through
    # the diffusion; first-stage sources none under the A bar. Narrow plan: the boundary's contacts over the rail are one row at the
    # bottom of the first-stage part, under the upper n1 bar.
    set strips [dict create]
    for {set j 0} {$j <= $n} {incr j} {
        set xc [lindex $cols $j]
        set r [lindex $role $j]
        foreach reg {L P U} {
            set left [expr {$j > 0 ? [ranges $fingers [expr {$j-1}] $reg] : {}}]
            set right [expr {$j < $n ? [ranges $fingers $j $reg] : {}}]
            # (an interior column with a finger on one side only: that side's; the other line
            # ends short of the region)
            if {$j == 0 || ![llength $left]} { set spans $right } elseif {$j == $n || ![llength $right]} { set spans $left } elseif {$j == $k1} {
                set spans $left
            } else { set spans [fl::span_isect $left $right] }
            if {$reg eq "P"} {
                if {$r eq "D"} {
                    set spans [fl::span_cut $spans $dz0 $dz1]
                    if {$wide && $j < $k1} { set spans [fl::span_cut $spans 0 $dz1] }
                } elseif {$wide && $j <= $k1} {
                    # first-stage sources (and the boundary): no contact under the A bar
                    set spans [fl::span_cut $spans 0 $fsb]
                } elseif {$j == 0 || $j == $n} {
                    set spans [fl::span_cut $spans $zz0 $zz1]
                }
                if {!$wide && $j == $k1} {
                    set spans [lmap s $spans {expr {[lindex $s 0] > $rc ? [list [lindex $s 0] [expr {[lindex $s 0] + 0.30}]] : $s}}]
                }
            }
            # narrow plan: upper-row contacts' Metal1 0.18 over the A bar
            if {!$wide && $reg eq "U"} { set spans [fl::span_cut $spans 0 [expr {$nb1 + 0.18 - 0.02}]] }
            set type [expr {$reg eq "P" ? "pdc" : "ndc"}]
            set diff [expr {$reg eq "P" ? "pdiff" : "ndiff"}]
            set ms {}
            foreach s $spans {
                lassign $s ylo yhi
                if {$yhi - $ylo < 0.30 - 1e-6} continue
                fl::rect $diff [expr {$xc - 0.15}] $ylo [expr {$xc + 0.15}] $yhi
                set m [fl::cut_column $type $xc $ylo $yhi [expr {2*$sw}]]
                if {[llength $m]} { lappend ms $m }
            }
            dict set strips $j $reg [lsort -real -index 0 $ms]
        }
    }
    # Metal1 of a column's contacts in a region: all strips, the lowest / highest y
    proc slo {strips j reg} { set ms [dict get $strips $j $reg]; if {![llength $ms]} { return {} }; return [lindex $ms 0 0] }
    proc shi {strips j reg} { set ms [dict get $strips $j $reg]; if {![llength $ms]} { return {} }; return [lindex $ms end 1] }
    # PMOS strips under / over the rail
    proc plow {strips j rc} { lmap m [dict get $strips $j P] {expr {[lindex $m 1] < $rc ? $m : [continue]}} }
    proc phigh {strips j rc} { lmap m [dict get $strips $j P] {expr {[lindex $m 0] > $rc ? $m : [continue]}} }

    # --- gate lines ------------------------------------------------------------------------------
    for {set l 0} {$l < $n} {incr l} {
        set fets {}
        set ylo 1e9; set yhi -1e9
        foreach f $fingers {
            if {[lindex $f 0] != $l} continue
            lappend fets [lrange $f 1 3]
            set ylo [expr {min($ylo, [lindex $f 2] - $fl::GEXT)}]
            set yhi [expr {max($yhi, [lindex $f 3] + $fl::GEXT)}]
        }
        if {!$wide && $l == 0 && [lindex $fnu 0] == 0} { set yhi [expr {$ny + 0.15}] }
        if {!$wide && $l == $k1 && [lindex $fnu 0] > 0} { set yhi [expr {max($yhi, $tp1)}] }
        fl::gate_line [lindex $gates $l] $ylo $yhi $fets
    }
    # output lines joined in the lower gap
    fl::rect poly [expr {$o0 - $hw}] $g0 [expr {[lindex $O end] + $hw}] $g1

    # --- sources to the rails --------------------------------------------------------------------
    for {set j 0} {$j <= $n} {incr j} {
        if {[lindex $role $j] ne "S"} continue
        set xc [lindex $cols $j]
        foreach m [dict get $strips $j L] { fl::m1 [expr {$xc - $sw}] 0 [expr {$xc + $sw}] [lindex $m 1] }
        foreach m [dict get $strips $j U] { fl::m1 [expr {$xc - $sw}] [lindex $m 0] [expr {$xc + $sw}] $fl::H }
        foreach m [dict get $strips $j P] {
            fl::m1 [expr {$xc - $sw}] [expr {min([lindex $m 0], $rc)}] [expr {$xc + $sw}] [expr {max([lindex $m 1], $rc)}]
        }
    }

    # --- n1 ----------------------------------------------------------------------------------------
    # lower gap: first-stage lower drains to the first output line's poly contact
    fl::pcont $o0 [expr {($g0 + $g1) / 2.0}] h
    set fd {}
    for {set j 0} {$j < $k1} {incr j} { if {[lindex $role $j] eq "D"} { lappend fd $j } }
    foreach j $fd {
        set xc [lindex $cols $j]
        set top [expr {$wide ? $g1 : [lindex [lindex [plow $strips $j $rc] 0] 0]}]
        fl::m1 [expr {$xc - $sw}] [shi $strips $j L] [expr {$xc + $sw}] $top
    }
    set xfd [lindex $cols [lindex $fd 0]]
    fl::m1 [expr {$xfd - $sw}] $g0 [expr {$o0 + 0.13}] $g1
    fl::mark inner_cut m1 [expr {[lindex $cols [lindex $fd end]] + $sw + 0.02}] $g0 [expr {$o0 - 0.15}] $g1
    if {$wide} {
        # upper gap: first-stage upper drains (PMOS and upper row) on a bar to a poly contact
        fl::pcont $o0 [expr {($u0 + $u1) / 2.0}] h
        foreach j $fd {
            set xc [lindex $cols $j]
            fl::m1 [expr {$xc - $sw}] [slo $strips $j P] [expr {$xc + $sw}] [expr {[llength [dict get $strips $j U]] ? [slo $strips $j U] : $u1}]
        }
        fl::m1 [expr {$xfd - $sw}] $u0 [expr {$o0 + 0.13}] $u1
        set pcm [list [expr {$o0 - 0.13}] $u0 [expr {$o0 + 0.13}] $u1]
    } else {
        # over the first output PMOS: a poly contact shifted off the first-stage Activ (Cnt.e
        # 0.14, Gat.d 0.07 from the boundary's Activ), Metal1 0.16 wide, and the bar to it
        set xp [expr {$o0 + 0.055}]
        fl::rect poly [expr {$xp - 0.15}] [expr {$nu - 0.15}] [expr {$xp + 0.15}] [expr {$nu + 0.15}]
        fl::cut pc $xp $nu
        set pcm [list [expr {$xp - 0.08}] [expr {$nu - 0.13}] [expr {$xp + 0.08}] [expr {$nu + 0.13}]]
        fl::m1 {*}$pcm
        set j [lindex $fd 0]
        set xc [lindex $cols $j]
        fl::m1 [expr {$xc - $sw}] [expr {$nu - 0.08}] $xp [expr {$nu + 0.08}]
        set top [lindex [phigh $strips $j $rc] end 1]
        if {$top < $nu + 0.08} { fl::m1 [expr {$xc - $sw}] $top [expr {$xc + $sw}] [expr {$nu + 0.08}] }
        if {[lindex $fnu 0] > 0} {
            # the upper-row first-stage drain: up to a poly contact over the finger, and a
            # GatPoly run over the first-stage line's end cap to the first output line's top
            # (its GatPoly 0.18 over the first-stage line's end, its Metal1 0.18 under the rail)
            set yp [expr {$tp0 + 0.15}]
            fl::rect poly [expr {$xc - 0.15}] [expr {$yp - 0.15}] [expr {$xc + 0.15}] [expr {$yp + 0.15}]
            fl::cut pc $xc $yp
            fl::m1 [expr {$xc - 0.13}] [expr {$yp - 0.08}] [expr {$xc + 0.13}] [expr {$yp + 0.08}]
            fl::m1 [expr {$xc - $sw}] [slo $strips $j U] [expr {$xc + $sw}] [expr {$yp + 0.08}]
            fl::rect poly $xc $tp0 [expr {$o0 + $hw}] $tp1
        }
    }

    # --- X: output drains -----------------------------------------------------------------------
    set xr [expr {$W - 0.24}]
    for {set j [expr {$k1 + 1}]} {$j <= $n} {incr j 2} {
        set xc [lindex $cols $j]
        set lo [shi $strips $j L]
        set plo [lindex [plow $strips $j $rc] 0 0]
        set phi [lindex [phigh $strips $j $rc] end 1]
        set uext [slo $strips $j U]
        if {$j == $k1 + 1} {
            # a jog right of the lower (and upper) n1 poly contacts' Metal1, 0.18 from it
            set ja [expr {$o0 + 0.13 + 0.18}]
            fl::plain_jog $xc $sw $lo $plo $ja
            set xbar0 $ja
            if {$uext ne ""} {
                set ju [expr {max($ja, [lindex $pcm 2] + 0.18)}]
                fl::plain_jog $xc $sw $phi $uext $ju
                # the upper drains' Metal1 (joined to the rest of X through the PMOS drain
                # diffusion under the rail): a second shape of the pin X
                set xup [list $ju [expr {$phi - 0.16}] [expr {$ju + 0.16}] [expr {$uext + 0.16}]]
            }
        } else {
            fl::m1 [expr {$xc - $sw}] $lo [expr {$xc + $sw}] $plo
            if {$uext ne ""} {
                fl::m1 [expr {$xc - $sw}] $phi [expr {$xc + $sw}] $uext
            } elseif {$wide} {
                # no upper-row drain here: up to the upper X bar
                fl::m1 [expr {$xc - $sw}] $phi [expr {$xc + $sw}] $nb1
            }
        }
    }
    fl::m1 $xbar0 $xb0 $xr $xb1
    set xboxes [list [list $xbar0 $xb0 $xr $xb1]]
    if {$wide && $k2 > 2} {
        # the upper drains joined in the upper gap (track y 5.88) right of the n1 contact's jog
        set xlast [lindex $cols [expr {$n - (($n - $k1) % 2 ? 0 : 1)}]]
        set xup [list [lindex $xup 0] $nb0 [expr {$xlast + $sw}] $nb1]
        fl::m1 {*}$xup
    }
    # A second Via1 place for X when the bar covers one track only: an output drain strip in the
    # lower PMOS widened to a track (0.21 x 0.29 around a track point)
    set gxs [lsort -unique -real [lmap pt [fl::access_points $xboxes] {lindex $pt 0}]]
    if {[llength $gxs] < 2} {
        for {set j [expr {$k1 + 1}]} {$j <= $n} {incr j 2} {
            set xc [lindex $cols $j]
            set gx [expr {round($xc / $fl::GRID) * $fl::GRID}]
            if {abs($xc - $gx) > 0.04 + 1e-6 || [lsearch -real $gxs $gx] >= 0} continue
            set m [lindex [plow $strips $j $rc] 0]
            set gy [expr {ceil(([lindex $m 0] + 0.145) / 0.42 - 1e-6) * 0.42}]
            if {$gy + 0.145 > [lindex $m 1] + 1e-6} continue
            set b [list [expr {min($gx - 0.105, $xc - $sw)}] [expr {$gy - 0.145}] [expr {max($gx + 0.105, $xc + $sw)}] [expr {$gy + 0.145}]]
            fl::m1 {*}$b
            lappend xboxes $b
            break
        }
    }

    # --- A -----------------------------------------------------------------------------------------
    set xa0 [expr {max($fl::M1_EDGE, min([lindex $cols 0] - 0.13, 0.30))}]
    if {$wide} {
        # the first line's poly contact in a strip of the lower PMOS band it keeps free of Activ,
        # the A bar over it (the other first-stage fingers run under it: their columns hold no
        # contact there, the boundary's strip and the first output drain's keep 0.18 off), the
        # first-stage lines joined by a GatPoly bar in the lower gap
        # (the contact left of the line's centre: 0.14 from the second line's Activ, Cnt.e)
        set g [expr {[lindex $F 0] - 0.085}]
        fl::rect poly [expr {$g - 0.15}] [expr {$ay - 0.15}] [expr {$g + 0.15}] [expr {$ay + 0.15}]
        fl::cut pc $g $ay
        fl::rect poly [expr {[lindex $F 0] - $hw}] $ap0 [expr {[lindex $F end] + $hw}] $ap1
        # right end: 0.18 from the first column whose contacts come down to the A bar
        set xa1 [expr {$cx - $sw - 0.18}]
        for {set j 1} {$j <= $k1} {incr j} {
            set lo [slo $strips $j P]
            if {$lo ne "" && $lo < $ab1 + 0.18 - 1e-6} { set xa1 [expr {[lindex $cols $j] - $sw - 0.18}]; break }
        }
        set abox [list $xa0 $ab0 $xa1 $ab1]
    } else {
        # in the upper gap over the first stage and the boundary, left of the first output drain
        set g [lindex $F 0]
        fl::rect poly [expr {$g - 0.15}] [expr {$ny - 0.15}] [expr {$g + 0.15}] [expr {$ny + 0.15}]
        fl::cut pc $g $ny
        set abox [list $xa0 $nb0 [expr {$cx - $sw - 0.18}] $nb1]
    }
    fl::m1 {*}$abox

    # --- Metal1 spacing marks, over the rail where the first output drain's strip runs alone:
    # m1_gap widens the boundary's source strip toward it, m1_gap_ok the next source strip
    # toward it from the other side, leaving 0.175 (M1.b - 5 nm) and 0.180 um between their
    # facing edges over 0.21 um (the two may be added to one copy)
    set mu [lindex [phigh $strips [expr {$k1+1}] $rc] 0]
    # (low on that strip: 0.19 under its jog round the upper n1 contact)
    set ym0 [expr {[lindex $mu 0] + 0.02}]; set ym1 [expr {$ym0 + 0.21}]
    set cs [lindex $cols [expr {$k1 + 2}]]
    fl::mark m1_gap m1 [expr {$cb + $sw}] $ym0 [expr {$cx - $sw - 0.175}] $ym1
    fl::mark m1_gap_ok m1 [expr {$cx + $sw + 0.180}] $ym0 [expr {$cs - $sw}] $ym1

    # --- template: rails, taps (n-tap left of the first line), NWell, pSD band, pins ----------------
    fl::rails
    fl::taps [list [list [expr {[lindex $F 0] - $hw - 0.07}] $W]]
    fl::nwell
    fl::psd_band
    fl::pin A 1 {*}$abox input
    fl::pin X 2 $xbar0 $xb0 $xr $xb1 output
    if {[info exists xup]} { fl::pin X 2 {*}$xup output }
    fl::supply_pins 3 4

    # --- pin access: two on-grid Via1 places per signal pin ---------------------------------------
    foreach {pin boxes} [list A [list $abox] X $xboxes] {
        set xs [lsort -unique -real [lmap pt [fl::access_points $boxes] {lindex $pt 0}]]
        puts "PIN_ACCESS $name $pin [llength $xs] x: $xs"
        if {[llength $xs] < 2} { error "$name: pin $pin has on-grid access at [llength $xs] x position(s)" }
    }
}
