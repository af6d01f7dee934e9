# flboost boost procedures, sourced after layout/fl_template.tcl (layout/build_cell.tcl does).
# They take sizes as parameters, so the bootstrapped drivers (conv and ee, drives 4/8/16) share
# them instead of copying geometry:
#   fl::bufrc_ee / fl::bufrc_conv  the generator of each topology: a cell from its name, drive N
#                              and cap sizes (fl::boost_cell: device sizes from N, the cell's
#                              width and the devices' place from a dry run, then fl::boost_driver)
#   fl::boost_driver           a whole bootstrapped driver of topology ee | conv: the topology's
#                              bootstrap block, and the inverter, caps, output pair, rails, taps,
#                              pins and marks both share
#   fl::ee_block / fl::conv_block  the bootstrap block of each topology, in N/4 units joined on
#                              Metal2 buses (fl::m2_bus) in row 1
#   fl::boost_half             one bootstrap half of the leakage-free driver (pass pair, keeper,
#                              precharge pair) with its own wiring, in one row
#   fl::boost_inverter, fl::output_pair, fl::gate_crossing   the shared pieces
#   fl::mos_chain / fl::mosw   MOS fingers of any width (fl::mos keeps its fixed 0.74/1.12 um)
#   fl::via_stack              stacked Via1..Via4 (and TopVia1) with the pads each metal needs
#   fl::mim_cap                a cap_cmim of w x h: MIM on its Metal5 bottom plate, the top plate
#                              through one Vmim to TopMetal1, TopVia1 to a Metal5 island, Via4 down
#   fl::plate_drop             the bottom plate (Metal5) brought down to Metal1 or Metal2
#   fl::boost_caps             the two boost caps over the cell on one plate, placed from their
#                              sizes, the cell's width and the nodes they land on (a cap too tall
#                              for a TopVia1 over it takes its TopVia1 in a gap beside it), with
#                              their placement rules checked
#   fl::boost_caps_tall        two caps both too tall for that: both TopVia1s in one gap, Metal4
#                              runs to the nodes' Metal2 buses
#   fl::pin_access             two router access points on a pin, or the build stops
# All numbers are microns; y is row-local (0 = the row's VSS edge) unless a name says "cell".
# Rules quoted are the kit's (IHP SG13G2 layout rules, KLayout deck); "Magic" marks the few
# that only the kit's Magic DRC screens (kept too, so the build's Magic screen stays at zero).

namespace eval fl {
    variable GC_STEP 0.14   ;# Cont-to-gate space beside a taller neighbour finger: the gate's
                            ;# end cap then keeps Gat.d (0.07) to that finger's Activ
    variable N_GAPEDGE 1.33 ;# NMOS band edge on the row's gap side (band 0.59 .. 1.33)
    variable P_GAPEDGE 2.075;# PMOS band edge on the row's gap side (band 2.075 .. 3.195)
    variable VIA_W 0.20     ;# Via1..Via4 drawn region: one 0.19 cut (Magic adds 0.005 border)
    variable PAD 0.40       ;# Metal2..Metal4 pad: 0.16 um^2 >= Mn.d 0.144, >= 0.05 around a cut
    variable TV_W 0.62      ;# TopVia1 drawn region: one 0.42 cut with the 0.10 Metal5 border
    variable TV_M6 0.32     ;# TopMetal1 past that region: 0.42 from the cut (TV1.d)
    variable TM1_W 1.64     ;# TopMetal1 width (TM1.a); also its space (TM1.b)
    variable MIM_ENC 0.60   ;# Metal5 around MIM (MIM.c)
    variable MIM_TM1 0.60   ;# TopMetal1 space to MIM (MIM.e): kept free for routers by an OBS
    variable VMIM_W 1.14    ;# Vmim drawn region: one 0.42 cut 0.36 inside (MIM.d; Magic width)
    variable VMIM_INSET 0.20;# Vmim region inside the MIM edge, as the kit's generator draws it
    variable VMIM_M6 0.25   ;# TopMetal1 past the Vmim region (0.61 from the cut)
}

# --- MOS of any finger width ----------------------------------------------------------------

# Row-local y range {y0 y1} of an Activ of width w in the band of kind n|p, aligned to the
# band's gap side (toward the middle of the row) or rail side.
proc fl::band {kind w {align gap}} {
    set w [expr {double($w)}]
    if {$kind eq "n"} {
        if {$w > $fl::N_Y1 - $fl::N_Y0 + 1e-6} { error "NMOS finger $w wider than the band" }
        if {$align eq "gap"} { return [list [expr {$fl::N_GAPEDGE - $w}] $fl::N_GAPEDGE] }
        return [list $fl::N_Y0 [expr {$fl::N_Y0 + $w}]]
    }
    if {$w > $fl::P_Y1 - $fl::P_Y0 + 1e-6} { error "PMOS finger $w wider than the band" }
    if {$align eq "gap"} { return [list $fl::P_GAPEDGE [expr {$fl::P_GAPEDGE + $w}]] }
    return [list [expr {$fl::P_Y1 - $w}] $fl::P_Y1]
}

# Column and gate centres of a chain of fingers starting at column x0 and going in direction
# dir (+1 right, -1 left). gcs: per gate, {gc_first gc_second}: the Cont-to-gate spaces on the
# side of the gate's first and second column (fl::GC normally, fl::GC_STEP beside a step).
proc fl::chain_cols {x0 dir gcs} {
    set cols [list $x0]
    set gates {}
    set x $x0
    foreach gc $gcs {
        lassign $gc a b
        set g [expr {$x + $dir*($fl::CW/2.0 + $a + $fl::GL/2.0)}]
        set x [expr {$g + $dir*($fl::GL/2.0 + $b + $fl::CW/2.0)}]
        lappend gates $g
        lappend cols $x
    }
    return [dict create cols $cols gates $gates]
}

# The Cont-to-gate spaces of a chain whose fingers have the given widths in one or more bands
# (widths: list of per-band width lists, all the same length): beside a column shared by a
# narrower and a taller finger, the narrower finger's gate keeps fl::GC_STEP.
proc fl::chain_gcs {widths} {
    set nf [llength [lindex $widths 0]]
    set gcs {}
    for {set k 0} {$k < $nf} {incr k} {
        set a $fl::GC; set b $fl::GC
        foreach ws $widths {
            set w [lindex $ws $k]
            if {$k > 0 && [lindex $ws [expr {$k-1}]] > $w + 1e-6} { set a $fl::GC_STEP }
            if {$k < $nf-1 && [lindex $ws [expr {$k+1}]] > $w + 1e-6} { set b $fl::GC_STEP }
        }
        lappend gcs [list $a $b]
    }
    return $gcs
}

# A chain of fingers of kind n|p in a row: finger k lies between cols k and k+1, has gate k and
# width k (widths may differ: the Activ steps at the shared column). Each finger's gate is drawn
# over its Activ with a GatPoly end cap (Gat.c 0.18) on both ends; the caller joins and extends
# gates. Each column gets contacts over the full Activ height it touches and a 0.26 um Metal1
# strip. Returns a dict: cols, gates, strips (row-local {lo hi} per column), ys (per finger).
proc fl::mos_chain {kind row cols gates widths {align gap}} {
    if {$kind eq "n"} { set diff ndiff; set fet nmos; set ct ndc } else { set diff pdiff; set fet pmos; set ct pdc }
    set half [expr {$fl::CW/2.0 + $fl::CENC}]
    set ys {}
    foreach w $widths { lappend ys [fl::band $kind $w $align] }
    set nf [llength $widths]
    for {set k 0} {$k < $nf} {incr k} {
        lassign [lindex $ys $k] y0 y1
        set xa [lindex $cols $k]; set xb [lindex $cols [expr {$k+1}]]
        fl::rrect $diff $row [expr {min($xa,$xb) - $half}] $y0 [expr {max($xa,$xb) + $half}] $y1
    }
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        set lo 1e9; set hi -1e9
        foreach k [list [expr {$j-1}] $j] {
            if {$k < 0 || $k >= $nf} continue
            lassign [lindex $ys $k] y0 y1
            set lo [expr {min($lo,$y0)}]; set hi [expr {max($hi,$y1)}]
        }
        lappend strips [fl::contact_column $ct $row [lindex $cols $j] $lo $hi]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lassign [lindex $ys $k] y0 y1
        set xg [lindex $gates $k]
        set xl [expr {$xg - $fl::GL/2.0}]; set xr [expr {$xg + $fl::GL/2.0}]
        fl::rrect $fet $row $xl $y0 $xr $y1
        fl::rrect poly $row $xl [expr {$y0 - $fl::GEXT}] $xr $y0
        fl::rrect poly $row $xl $y1 $xr [expr {$y1 + $fl::GEXT}]
    }
    return [dict create cols $cols gates $gates strips $strips ys $ys]
}

# A MOS of nf equal fingers of width w (any width the band holds), Activ left edge at x0.
proc fl::mosw {kind row x0 nf w {align gap}} {
    set c [fl::chain_cols [expr {$x0 + $fl::CENC + $fl::CW/2.0}] 1 [lrepeat $nf [list $fl::GC $fl::GC]]]
    return [fl::mos_chain $kind $row [dict get $c cols] [dict get $c gates] [lrepeat $nf $w] $align]
}

# The columns of an N/P pair of fingers in row 0 (from fl::mosw): even columns (sources) to
# their rails, odd columns (drains) joined N to P over the gap.
proc fl::inverter_columns {nmos pmos} {
    set cols [dict get $nmos cols]
    for {set k 0} {$k < [llength $cols]} {incr k} {
        set xc [lindex $cols $k]
        set ns [lindex [dict get $nmos strips] $k]
        set ps [lindex [dict get $pmos strips] $k]
        if {$k % 2 == 0} {
            fl::strap_to_rail n 0 $xc $ns
            fl::strap_to_rail p 0 $xc $ps
        } else {
            fl::rm1 0 [expr {$xc - 0.13}] [lindex $ns 0] [expr {$xc + 0.13}] [lindex $ps 1]
        }
    }
}

# --- vias -------------------------------------------------------------------------------------

# A square of the given type and size centred at (x, cell y).
proc fl::sq {type x y w {h {}}} {
    if {$h eq ""} { set h $w }
    fl::rect $type [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# Stacked vias at (x, cell y) from metal lo up to metal hi (1..6; 6 = TopMetal1): one cut per
# level (Via1..Via4 0.19 um, TopVia1 0.42 um), pads on the metals in between. The end metals
# get a pad too unless the caller draws them (m1pad / toppad 0): a Metal1 pad is 0.26 wide
# (as the template's strips) and 0.30 high, so a strip running through it keeps its width.
proc fl::via_stack {x y lo hi {m1pad 1} {toppad 1}} {
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k < 5} { fl::sq via$k $x $y $fl::VIA_W } else { fl::sq via5 $x $y $fl::TV_W }
    }
    for {set m $lo} {$m <= $hi} {incr m} {
        if {($m == $lo && !$m1pad) || ($m == $hi && !$toppad)} continue
        if {$m == 1} {
            fl::sq m1 $x $y 0.26 [expr {$fl::VIA_W + 0.10}]
        } elseif {$m == 6} {
            fl::sq m6 $x $y [expr {max($fl::TM1_W, $fl::TV_W + 2*$fl::TV_M6)}]
        } elseif {$m == 5 && $hi == 6} {
            fl::sq m5 $x $y $fl::TV_W
        } else {
            fl::sq m$m $x $y $fl::PAD
        }
    }
}

# Metal4 from a Via4 at (x4, cell y4) to a stack at (x, cell y) going down to metal lo: when
# the Via4 must sit where the lower stack cannot (e.g. 0.81 from a MIM, near a rail).
proc fl::m4_drop {x4 y4 x y lo} {
    fl::sq via4 $x4 $y4 $fl::VIA_W
    fl::sq m4 $x4 $y4 $fl::PAD [expr {$fl::VIA_W + 0.10}]
    set hw [expr {$fl::PAD/2.0}]
    fl::rect m4 [expr {min($x4,$x) - 0.15}] [expr {min($y4,$y) - 0.15}] \
                [expr {max($x4,$x) + 0.15}] [expr {max($y4,$y) + 0.15}]
    if {$lo < 4} { fl::via_stack $x $y $lo 4 1 1 }
}

# --- boost capacitor --------------------------------------------------------------------------

# A cap_cmim of w x h um with its MIM's lower-left corner at (x, cell y). Drawn:
#  - MIM (Magic mimcap) and its Metal5 bottom plate, MIM_ENC around it (MIM.c); callers sharing
#    a bottom net let the plates overlap (the extraction sees one plate net);
#  - one Vmim (Magic mimcc, 1.14 um region = one cut, MIM.d) VMIM_INSET below the MIM's top
#    edge (or centred at y = cy), centred at x = cx: the only contact of the top plate;
#  - TopMetal1 from the Vmim up, TM1_W wide, to a TopVia1 at (tvx, tvy) on a Metal5 island (or
#    the box tm1 the caller gives), a Via4 on that island at (sx, sy4) and the stack down to
#    metal lo at (sx, sy) (stack 0: the Via4 and its Metal4 pad only; the caller routes on).
# Options (dict): cx cy tvx tvy sx sy sy4 lo tm1 stack (cx defaults to the MIM's centre, tvx to
# cx, sy4 to sy).
# Placement rules the caller keeps (checked in fl::mim_check): TopVia1 region >= 1.117 from every
# Vmim (Magic: mimcc to via5), island >= 0.24 from any plate (M5.e), Via4 >= 0.81 from any MIM
# (Magic), TopMetal1 >= 0.6 from any other MIM (MIM.e).
# Returns a dict of the boxes drawn: mim plate vmim tm1 tv island via4.
proc fl::mim_cap {x y w h opts} {
    set x2 [expr {$x + $w}]; set y2 [expr {$y + $h}]
    set cx [expr {($x + $x2)/2.0}]
    set lo 1
    set tvx ""; set sy4 ""; set cy ""; set tm1 ""; set stack 1
    dict with opts {}
    if {$tvx eq ""} { set tvx $cx }
    if {$sy4 eq ""} { set sy4 $sy }
    set e $fl::MIM_ENC
    set plate [list [expr {$x - $e}] [expr {$y - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]]
    fl::rect m5 {*}$plate
    fl::rect mimcap $x $y $x2 $y2
    # A router sees no MIM layer: a TopMetal1 obstruction over the MIM and its MIM.e space keeps
    # block TopMetal1 (straps, long nets) away. The kit's tech locks obsm6 (LEF: OBS TopMetal1;
    # GDS: TopMetal1 nofill 126/23, which the DRC checks for grid and angle only).
    tech unlock obsm6
    set k $fl::MIM_TM1
    fl::rect obsm6 [expr {$x - $k}] [expr {$y - $k}] [expr {$x2 + $k}] [expr {$y2 + $k}]
    set hv [expr {$fl::VMIM_W/2.0}]
    if {$cy eq ""} { set vy1 [expr {$y2 - $fl::VMIM_INSET}] } else { set vy1 [expr {$cy + $hv}] }
    set vmim [list [expr {$cx - $hv}] [expr {$vy1 - $fl::VMIM_W}] [expr {$cx + $hv}] $vy1]
    if {[lindex $vmim 0] < $x - 1e-6 || [lindex $vmim 2] > $x2 + 1e-6 ||
        [lindex $vmim 1] < $y - 1e-6 || [lindex $vmim 3] > $y2 + 1e-6} { error "Vmim outside the MIM" }
    fl::rect mimcc {*}$vmim
    # TopMetal1: over the Vmim and the TopVia1, at least TM1_W wide
    set ht [expr {$fl::TV_W/2.0 + $fl::TV_M6}]
    set hw [expr {$fl::TM1_W/2.0}]
    if {$tm1 eq ""} {
        set tx1 [expr {min($cx - $hw, $tvx - $ht)}]
        set tx2 [expr {max($cx + $hw, $tvx + $ht)}]
        if {$tx2 - $tx1 < $fl::TM1_W} { set tx2 [expr {$tx1 + $fl::TM1_W}] }
        set tm1 [list $tx1 [expr {[lindex $vmim 1] - $fl::VMIM_M6}] $tx2 [expr {$tvy + $ht}]]
    }
    fl::rect m6 {*}$tm1
    # TopVia1 on the island, Via4 beside it, the stack below
    set htv [expr {$fl::TV_W/2.0}]
    fl::sq via5 $tvx $tvy $fl::TV_W
    set island [list [expr {min($tvx - $htv, $sx - $fl::VIA_W/2.0 - 0.05)}] [expr {min($tvy - $htv, $sy4 - $fl::VIA_W/2.0 - 0.05)}] \
                     [expr {max($tvx + $htv, $sx + $fl::VIA_W/2.0 + 0.05)}] [expr {max($tvy + $htv, $sy4 + $fl::VIA_W/2.0 + 0.05)}]]
    fl::rect m5 {*}$island
    if {!$stack} {
        fl::sq via4 $sx $sy4 $fl::VIA_W
        fl::sq m4 $sx $sy4 $fl::PAD
    } elseif {abs($sy4 - $sy) < 1e-6} {
        fl::via_stack $sx $sy $lo 5 1 0
    } else {
        fl::m4_drop $sx $sy4 $sx $sy $lo
    }
    set hvia [expr {$fl::VIA_W/2.0}]
    return [dict create mim [list $x $y $x2 $y2] plate $plate vmim $vmim tm1 $tm1 \
        tv [list [expr {$tvx - $htv}] [expr {$tvy - $htv}] [expr {$tvx + $htv}] [expr {$tvy + $htv}]] \
        island $island via4 [list [expr {$sx - $hvia}] [expr {$sy4 - $hvia}] [expr {$sx + $hvia}] [expr {$sy4 + $hvia}]]]
}

# The bottom plate (Metal5) down to metal lo: a Via4 at (x4, cell y4) on the plate, Metal4 to
# a stack at (x, cell y). The plate must reach the Via4 (the caller draws it).
proc fl::plate_drop {x4 y4 x y lo} {
    fl::m4_drop $x4 $y4 $x $y $lo
}

# Distance between two boxes (0 when they touch or overlap).
proc fl::box_dist {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# Gap between two boxes, the larger of the x and y gaps: never more than fl::box_dist, so boxes
# kept this far apart keep a Magic spacing rule however Magic measures around a corner.
proc fl::box_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2))}]
}

# Check the placement rules of a set of caps (list of fl::mim_cap dicts), plate Via4 boxes and
# plate boxes beyond the caps' own (a bridge between them); stops the build with the rule
# broken, so a resized cell fails here and not deep in sign-off. Magic's rules are kept as
# Magic measures them (fl::box_gap).
proc fl::mim_check {caps {plate_vias {}} {plates {}}} {
    set i 0
    foreach c $caps {
        set j 0
        foreach d $caps {
            if {[fl::box_gap [dict get $c tv] [dict get $d vmim]] < 1.117 - 1e-6} { error "cap $i: TopVia1 < 1.117 from the Vmim of cap $j (Magic)" }
            if {[fl::box_dist [dict get $c island] [dict get $d plate]] < 0.24 - 1e-6} { error "cap $i: island < 0.24 from plate $j (M5.e)" }
            if {[fl::box_gap [dict get $c via4] [dict get $d mim]] < 0.81 - 1e-6} { error "cap $i: Via4 < 0.81 from MIM $j (Magic)" }
            if {$i != $j} {
                if {[fl::box_dist [dict get $c tm1] [dict get $d mim]] < 0.6 - 1e-6} { error "cap $i: TopMetal1 < 0.6 from MIM $j (MIM.e)" }
                if {[fl::box_dist [dict get $c tm1] [dict get $d tm1]] < $fl::TM1_W - 1e-6} { error "cap $i: TopMetal1 < 1.64 from cap $j (TM1.b)" }
                if {[fl::box_dist [dict get $c mim] [dict get $d mim]] < 0.6 - 1e-6} { error "cap $i: MIM < 0.6 from MIM $j (MIM.b)" }
                if {[fl::box_dist [dict get $c island] [dict get $d island]] < 0.24 - 1e-6} { error "cap $i: island < 0.24 from island $j" }
            }
            incr j
        }
        foreach p $plates {
            if {[fl::box_dist [dict get $c island] $p] < 0.24 - 1e-6} { error "cap $i: island < 0.24 from the plate's bridge (M5.e)" }
        }
        foreach v $plate_vias {
            if {[fl::box_gap $v [dict get $c mim]] < 0.81 - 1e-6} { error "plate Via4 < 0.81 from MIM $i (Magic)" }
        }
        # keep-outs from the cell edges, so any two cells abut (TM1.b, MIM.b, M5.e halves)
        foreach {key keep} {tm1 0.82 mim 0.30 plate 0.12 island 0.12} {
            fl::edge_keep "cap $i: $key" [dict get $c $key] $keep
        }
        incr i
    }
    foreach p $plates { fl::edge_keep "plate bridge" $p 0.12 }
}

# Stop unless the box keeps the given distance inside the cell's edges.
proc fl::edge_keep {what box keep} {
    lassign $box x1 y1 x2 y2
    if {$x1 < $keep - 1e-6 || $y1 < $keep - 1e-6 || $x2 > $fl::W - $keep + 1e-6 || $y2 > $fl::H - $keep + 1e-6} {
        error "$what closer than $keep to the cell edge"
    }
}

# --- labels -----------------------------------------------------------------------------------

# Name an internal node: a label (not a port) on the given layer at (x, cell y). Kept off
# Metal1: every Metal1 text is a pin to the LEF check (signoff/lefcheck).
proc fl::node_label {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.1 0 0 0 center $layer
}

# --- the bootstrap block ----------------------------------------------------------------------

# One bootstrap half of the leakage-free driver of Lu & Chuang, in one row (row-local y):
#   kind neg (push-up half: vp, vneg1, vneg2): pass pair and keeper NMOS, precharge pair PMOS
#   kind pos (pull-down half: vn, vpos1, vpos2): the complement
# Columns, from the output column xout in direction dir (+1 / -1):
#   col0 out | g0 = A | col1 b1 (pass) / rail (precharge) | g1 = A | col2 b2 | keeper: b1, gk = b2, rail
#   pass band:      [out] A [b1] A [b2]     (MN4, MN6  |  MP4, MP6)      + keeper [b1] b2 [rail]
#   precharge band: [out] A [rail] A [b2]   (MP2, MP3  |  MN2, MN3)        (MN5  |  MP5)
# Every finger is aligned to the gap side of its band; widths may differ (the Activ steps).
# Drawn wiring: out and b2 joined across the gap, b1 from col1 to the keeper along the pass
# band's rail side, the keeper gate contacted in the gap onto b2, rails strapped, A gates run
# across the gap and joined by a GatPoly bar at abar (row-local {y0 y1}), and a Via1..Via3 stack
# to a Metal4 pad on b1 at cell y ystack (the cap's Via4 and island land on it). Labels b1
# (Metal2) and b2 (GatPoly).
# A reduced half (pass_b2 0: a further half of a wider driver, fl::ee_block) has no b2 devices:
#   pass band [out] A [b1], precharge band [out] A [rail], keeper [b1] b2 [rail]; its keeper
#   gate contact takes a Via1 pad (b2 comes from a Metal2 bus).
# stack 0: no b1 stack (b1 comes from a Metal2 bus).
# sizes: dict pass_out pass_b2 keeper pre_out pre_b2 (um); names: dict out b1 b2.
# Returns a dict: cols gates kcols kgate pass pre keeper (chain dicts) stack (x y) abar kpad
# (cell {x y} of the keeper gate's Via1 place) btrack (cell y of the b1 track's centre).
proc fl::boost_half {kind row xout dir sizes names ystack {abar {1.60 1.80}} {stack 1}} {
    if {$kind eq "neg"} { set pk n; set rk p } else { set pk p; set rk n }
    set pw [list [dict get $sizes pass_out]]
    set rw [list [dict get $sizes pre_out]]
    set full [expr {[dict get $sizes pass_b2] > 0}]
    if {$full} { lappend pw [dict get $sizes pass_b2]; lappend rw [dict get $sizes pre_b2] }
    set c [fl::chain_cols $xout $dir [fl::chain_gcs [list $pw $rw]]]
    set cols [dict get $c cols]; set gates [dict get $c gates]
    set pass [fl::mos_chain $pk $row $cols $gates $pw]
    set pre  [fl::mos_chain $rk $row $cols $gates $rw]
    # keeper: its own Activ, 0.21 (Act.b) past the last column
    set kb1 [expr {[lindex $cols end] + $dir*(2*($fl::CW/2.0 + $fl::CENC) + 0.21)}]
    set kc [fl::chain_cols $kb1 $dir [list [list $fl::GC $fl::GC]]]
    set kcols [dict get $kc cols]; set kg [lindex [dict get $kc gates] 0]
    set keeper [fl::mos_chain $pk $row $kcols [list $kg] [list [dict get $sizes keeper]]]
    # A gates straight across the gap (the N band's gap edge to the P band's), joined by a bar
    foreach g $gates { fl::poly $row $g $fl::N_GAPEDGE $fl::P_GAPEDGE }
    lassign $abar ab0 ab1
    fl::rrect poly $row [expr {min([lindex $gates 0],[lindex $gates end]) - $fl::GL/2.0}] $ab0 \
                        [expr {max([lindex $gates 0],[lindex $gates end]) + $fl::GL/2.0}] $ab1
    # n strip and p strip of a column joined across the gap
    set nstr [expr {$pk eq "n" ? "pass" : "pre"}]
    set pstr [expr {$pk eq "n" ? "pre" : "pass"}]
    foreach j [expr {$full ? {0 2} : {0}}] {
        set xc [lindex $cols $j]
        set ns [lindex [dict get [set $nstr] strips] $j]
        set ps [lindex [dict get [set $pstr] strips] $j]
        fl::rm1 $row [expr {$xc - 0.13}] [lindex $ns 0] [expr {$xc + 0.13}] [lindex $ps 1]
    }
    # precharge rail column and keeper rail column to their rails
    fl::strap_to_rail $rk $row [lindex $cols 1] [lindex [dict get $pre strips] 1]
    fl::strap_to_rail $pk $row [lindex $kcols 1] [lindex [dict get $keeper strips] 1]
    # b1: col1 to the keeper's b1 column along the pass band's rail side (one Metal1 track,
    # M1.e 0.22 from the rail)
    set x1 [lindex $cols 1]
    if {$pk eq "n"} { set t0 0.44; set t1 0.70 } else { set t0 2.70; set t1 2.96 }
    foreach xc [list $x1 $kb1] s [list [lindex [dict get $pass strips] 1] [lindex [dict get $keeper strips] 0]] {
        fl::rm1 $row [expr {$xc - 0.13}] [expr {min($t0, [lindex $s 0])}] [expr {$xc + 0.13}] [expr {max($t1, [lindex $s 1])}]
    }
    fl::rm1 $row [expr {min($x1,$kb1) - 0.13}] $t0 [expr {max($x1,$kb1) + 0.13}] $t1
    # keeper gate: GatPoly into the gap, contact (Cnt.e 0.14 from the Activ), Metal1 onto b2's join
    if {$pk eq "n"} { set yc [expr {$fl::N_GAPEDGE + 0.24}] } else { set yc [expr {$fl::P_GAPEDGE - 0.245}] }
    if {$pk eq "n"} { set g0 $fl::N_GAPEDGE; set g1 $yc } else { set g0 $yc; set g1 $fl::P_GAPEDGE }
    fl::rrect poly $row [expr {$kg - $fl::GL/2.0}] $g0 [expr {$kg + $fl::GL/2.0}] $g1
    fl::rect poly [expr {$kg - 0.15}] [expr {[fl::ry $row $yc] - 0.15}] [expr {$kg + 0.15}] [expr {[fl::ry $row $yc] + 0.15}]
    fl::rect pc [expr {$kg - 0.08}] [expr {[fl::ry $row $yc] - 0.08}] [expr {$kg + 0.08}] [expr {[fl::ry $row $yc] + 0.08}]
    # the keeper gate's Via1 place: under its contact toward the gap's middle, 0.185 from the
    # keeper's strips (M1.b)
    set kpy [expr {$pk eq "n" ? $yc + 0.03 : $yc - 0.03}]
    if {$full} {
        set x2 [lindex $cols 2]
        fl::rm1 $row [expr {min($kg,$x2) - 0.13}] [expr {$yc - 0.08}] [expr {max($kg,$x2) + 0.13}] [expr {$yc + 0.08}]
    } else {
        fl::rm1 $row [expr {$kg - 0.13}] [expr {$yc - 0.08}] [expr {$kg + 0.13}] [expr {$yc + 0.08}]
    }
    fl::node_label [dict get $names b2] poly $kg [fl::ry $row [expr {($g0 + $g1)/2.0}]]
    # b1 stack in the gap: col1's pass strip runs into the gap to a Via1..Via3 stack
    if {$stack} {
        set ps1 [lindex [dict get $pass strips] 1]
        set ysr [expr {$row == 0 ? $ystack : $fl::H - $ystack}]
        set hs [expr {$fl::VIA_W/2.0 + 0.05}]
        fl::rm1 $row [expr {$x1 - 0.13}] [expr {min([lindex $ps1 0], $ysr - $hs)}] [expr {$x1 + 0.13}] [expr {max([lindex $ps1 1], $ysr + $hs)}]
        fl::via_stack $x1 $ystack 1 4 0 1
        fl::node_label [dict get $names b1] m2 [expr {$x1 + 0.15}] $ystack
    }
    return [dict create cols $cols gates $gates kcols $kcols kgate $kg pass $pass pre $pre keeper $keeper \
        stack [list $x1 $ystack] abar $abar kpad [list $kg [fl::ry $row $kpy]] \
        btrack [fl::ry $row [expr {($t0 + $t1)/2.0}]]]
}

# The two boost caps of a bootstrapped driver over the cell: the caps of sides cneg (left) and
# cpos (right) on one Metal5 plate (their shared bottom node). Each top plate lands on its node's
# stack at sneg / spos ({x y}, cell; Via1..Via3 and a Metal4 pad): its Vmim, TopMetal1 to a
# TopVia1 on a Metal5 island, a Via4 on the island down to the stack. The TopVia1s sit in one row
# just above the stacks' Via4 row (their TopMetal1 then ends 0.82 below the top edge), so a MIM
# under its own TopVia1 may be at most `room` tall: its plate 0.24 (M5.e) below the island, its
# Vmim 1.117 below the TopVia1 (Magic), its plate 0.12 above the bottom edge.
#  - Both caps within room: side by side, 0.6 apart (MIM.b), centred in the cell, tops level and
#    as high as the TopVia1 row allows; each TopVia1 over its MIM beside its stack's Via4.
#  - One cap taller: it takes its TopVia1 beside itself, in a gap between the MIMs, centred over
#    its stack, with its Via4 just above the TopVia1 (Metal4 down to the stack). The gap holds
#    the island 0.24 from the tall cap's plate and its TopMetal1 0.65 from the other MIM (MIM.e
#    and 0.05, so no TopMetal1 edge runs on a MIM edge); the tall MIM 0.05 further out than
#    M5.e asks (less if the edge keep-out stops it), the other just past the gap, its TopVia1
#    over it 1.64 (TM1.b) from the tall cap's TopMetal1, its top as above, the tall MIM's
#    bottom level with it. The plate is both caps' plates and a bridge under the island. So the tall cap's
#    stack sets where the caps go: the cell must be wide enough for them right of it (left of
#    it for a tall cpos).
# The plate comes down to Metal1 at vxdrop {x y y4}: a stack at (x, y) and a Via4 at height y4,
# at the x nearest the stack where it keeps 0.81 from both MIMs (Magic), joined on Metal4.
# Stops with the rule when the caps do not fit.
# Returns a dict: cn cp (fl::mim_cap dicts) plate (bounding box) plates (boxes drawn) via4 {x y}.
proc fl::boost_caps {cneg cpos sneg spos vxdrop} {
    # a side or {w h}
    if {[llength $cneg] == 1} { set cneg [list $cneg $cneg] }
    if {[llength $cpos] == 1} { set cpos [list $cpos $cpos] }
    lassign $cneg wn hn
    lassign $cpos wp hp
    set e $fl::MIM_ENC
    set W $fl::W
    set htv [expr {$fl::TV_W/2.0}]
    set ht [expr {$htv + $fl::TV_M6}]
    set hw [expr {$fl::TM1_W/2.0}]
    set hv [expr {$fl::VMIM_W/2.0}]
    set low [expr {0.12 + $e}]                    ;# a MIM edge's nearest place to a cell edge
    # the TopVia1 row just above the stacks' Via4 row; its island's bottom
    set tvy [expr {[lindex $sneg 1] + 0.16}]
    set ib [expr {$tvy - $htv}]
    set top [expr {floor(min($ib - 0.24 - $e, $ib - 1.117 + $fl::VMIM_INSET)/0.05 + 1e-6)*0.05}]
    set room [expr {$top - $low}]
    set tall_neg [expr {$hn > $room + 1e-6}]
    set tall_pos [expr {$hp > $room + 1e-6}]
    if {$tall_neg && $tall_pos} { error "boost caps $hn and $hp um tall: both taller than the [format %.2f $room] um a MIM under its TopVia1 may be (fl::boost_caps_tall)" }
    if {!$tall_neg && !$tall_pos} {
        # side by side, each TopVia1 over its own MIM
        set total [expr {$wn + $wp + 0.6 + 2*$e}]
        if {$total > $W - 0.24 + 1e-6} { error "boost caps $wn + $wp um need a plate of $total um: cell too narrow" }
        set xl [expr {round(($W - $total)/2.0/0.005)*0.005}]
        set xn [expr {$xl + $e}]
        set xp [expr {$xn + $wn + 0.6}]
        # TopMetal1 strip centre: beside its stack, inside its own MIM, 0.05 more than MIM.e from
        # the other MIM (so no TopMetal1 edge runs on a MIM edge), clear of the cell edges
        set cxn [expr {[lindex $sneg 0] + 0.59}]
        set cxn [expr {max($cxn, $xn + $hv, 2*$hw)}]
        set cxn [expr {min($cxn, $xn + $wn - $hv, $xp - 0.65 - $hw)}]
        set cxp [expr {[lindex $spos 0] + 0.59}]
        set cxp [expr {max($cxp, $xp + $hv, $xn + $wn + 0.65 + $hw)}]
        set cxp [expr {min($cxp, $xp + $wp - $hv, $W - 2*$hw)}]
        set cn [fl::mim_cap $xn [expr {$top - $hn}] $wn $hn [dict create cx $cxn tvx $cxn tvy $tvy \
            sx [lindex $sneg 0] sy [lindex $sneg 1] lo 4]]
        set cp [fl::mim_cap $xp [expr {$top - $hp}] $wp $hp [dict create cx $cxp tvx $cxp tvy $tvy \
            sx [lindex $spos 0] sy [lindex $spos 1] lo 4]]
        set pieces [list [list $xl [expr {$top + $e}] [expr {$xl + $total}]]]
    } else {
        # one tall cap (T), its TopVia1 in the gap; the other (S) as above. Worked out with T on
        # the left: a tall cpos is the mirror image (x -> W - x).
        if {$tall_neg} {
            set sT $sneg; set sS $spos; lassign $cneg wT hT; lassign $cpos wS hS; set f 1; set off 0.0
        } else {
            set sT $spos; set sS $sneg; lassign $cpos wT hT; lassign $cneg wS hS; set f -1; set off $W
        }
        set tT [expr {$off + $f*[lindex $sT 0]}]          ;# T's TopVia1 over its stack
        set sSx [expr {$off + $f*[lindex $sS 0]}]
        set xTmax [expr {$tT - $htv - 0.24 - $e - $wT}]
        set xT [expr {max($low, floor(($xTmax - 0.05)/0.01 + 1e-6)*0.01)}]
        if {$xT > $xTmax + 1e-6} {
            error "boost cap $wT x $hT um with its TopVia1 beside it: its stack (x [lindex $sT 0]) is too near the cell edge"
        }
        set xS [expr {$tT + $ht + 0.65}]
        if {$xS + $wS + $e > $W - 0.12 + 1e-6} {
            error "boost caps $cneg and $cpos um with a TopVia1 between them need a cell [format %.2f [expr {$xS + $wS + $e + 0.12}]] um wide (from the tall cap's stack at x [lindex $sT 0]); it is $W um"
        }
        # S's TopVia1 over it: beside its stack's Via4, its TopMetal1 1.64 from T's (TM1.b)
        set cS [expr {max($sSx + 0.59, $tT + $ht + $fl::TM1_W + $hw + 0.01)}]
        set cS [expr {min($cS, $xS + $wS - $hv)}]
        set yS [expr {$top - $hS}]
        set yT [expr {max($low, $yS)}]
        if {$yT + $hT > $fl::H - $low + 1e-6} { error "boost cap $hT um tall: taller than the cell allows" }
        # T's Vmim in its MIM's corner toward the gap, 1.117 from its TopVia1 along x (Magic)
        set cT [expr {min($xT + $wT - $fl::VMIM_INSET - $hv, floor(($tT - $htv - 1.117 - $hv)/0.005 - 1e-6)*0.005)}]
        # T's Via4 just above its TopVia1 (0.10 between the two cuts' regions)
        set y4T [expr {$tvy + $htv + 0.10 + $fl::VIA_W/2.0}]
        # back to cell x
        set xTc [expr {$f > 0 ? $xT : $W - $xT - $wT}]
        set xSc [expr {$f > 0 ? $xS : $W - $xS - $wS}]
        # the TopMetal1 keep-outs (obsm6) joined across the gap, up to the lower of the two: Magic
        # spaces TopMetal1 1.64 from obsm6 unless they touch, and T's TopMetal1 crosses the gap
        # 0.65 from S's MIM (above the join it keeps 1.64 from S's TopMetal1 as from S's keep-out).
        # Painted first: the caps' TopMetal1 is painted over it.
        set k $fl::MIM_TM1
        set ga [expr {$xT + $wT + $k}]
        set gb [expr {$xS - $k}]
        if {$f < 0} { lassign [list [expr {$W - $gb}] [expr {$W - $ga}]] ga gb }
        tech unlock obsm6
        fl::rect obsm6 $ga [expr {min($yT, $yS) - $k}] $gb [expr {min($yT + $hT, $yS + $hS) + $k}]
        set capT [fl::mim_cap $xTc $yT $wT $hT [dict create cx [expr {$off + $f*$cT}] tvx [lindex $sT 0] tvy $tvy \
            sx [lindex $sT 0] sy [lindex $sT 1] sy4 $y4T lo 4]]
        set capS [fl::mim_cap $xSc $yS $wS $hS [dict create cx [expr {$off + $f*$cS}] tvx [expr {$off + $f*$cS}] tvy $tvy \
            sx [lindex $sS 0] sy [lindex $sS 1] lo 4]]
        if {$tall_neg} { set cn $capT; set cp $capS } else { set cn $capS; set cp $capT }
        # plate pieces {x1 top x2}: T's, the bridge under the gap (as high as the lower of the
        # two, which keeps it 0.24 under the island), S's
        set ga [expr {$xT + $wT + $e}]
        set gb [expr {$xS - $e}]
        set btop [expr {min($yT + $hT, $yS + $hS) + $e}]
        set pieces {}
        foreach {x1 t x2} [list [expr {$xT - $e}] [expr {$yT + $hT + $e}] $ga  $ga $btop $gb  $gb [expr {$yS + $hS + $e}] [expr {$xS + $wS + $e}]] {
            if {$f > 0} { lappend pieces [list $x1 $t $x2] } else { lappend pieces [list [expr {$W - $x2}] $t [expr {$W - $x1}]] }
        }
    }
    # the plate's Via4: the x nearest the vx stack where it keeps 0.81 from both MIMs (Magic) and
    # its Metal5 endcap (0.05) on the plate
    lassign $vxdrop xs ys y4
    set hv4 [expr {$fl::VIA_W/2.0}]
    set pl [expr {min([lindex [lindex $pieces 0] 0], [lindex [lindex $pieces end] 0])}]
    set pr [expr {max([lindex [lindex $pieces 0] 2], [lindex [lindex $pieces end] 2])}]
    set x4 ""
    for {set i 0} {$i*0.005 <= $W} {incr i} {
        foreach x [list [expr {$xs + $i*0.005}] [expr {$xs - $i*0.005}]] {
            set v [list [expr {$x - $hv4}] [expr {$y4 - $hv4}] [expr {$x + $hv4}] [expr {$y4 + $hv4}]]
            if {$x - $hv4 - 0.05 < $pl - 1e-6 || $x + $hv4 + 0.05 > $pr + 1e-6} continue
            if {[fl::box_gap $v [dict get $cn mim]] >= 0.81 - 1e-6 && [fl::box_gap $v [dict get $cp mim]] >= 0.81 - 1e-6} {
                set x4 [expr {round($x/0.005)*0.005}]; break
            }
        }
        if {$x4 ne ""} break
    }
    if {$x4 eq ""} { error "no place for the plate's Via4 at y $y4" }
    # the plate, down to the Via4's endcap
    set pb [expr {min([lindex [dict get $cn plate] 1], [lindex [dict get $cp plate] 1], $y4 - $hv4 - 0.05)}]
    set boxes {}
    foreach p $pieces {
        lassign $p x1 t x2
        set b [list $x1 $pb $x2 $t]
        fl::rect m5 {*}$b
        lappend boxes $b
    }
    fl::plate_drop $x4 $y4 $xs $ys 1
    # each cap's own plate down to pb too; pieces beyond the caps' own (the bridge) checked apart
    foreach k {cn cp} {
        lassign [dict get [set $k] plate] x1 y1 x2 y2
        dict set $k plate [list $x1 $pb $x2 $y2]
    }
    if {[llength $boxes] == 1} {
        dict set cn plate [lindex $boxes 0]; dict set cp plate [lindex $boxes 0]; set extra {}
    } else {
        set extra [list [lindex $boxes 1]]
    }
    fl::mim_check [list $cn $cp] [list [list [expr {$x4 - $hv4}] [expr {$y4 - $hv4}] [expr {$x4 + $hv4}] [expr {$y4 + $hv4}]]] $extra
    set bb [list $pl $pb $pr [expr {max([lindex [dict get $cn plate] 3], [lindex [dict get $cp plate] 3])}]]
    return [dict create cn $cn cp $cp plate $bb plates $boxes via4 [list $x4 $y4]]
}

# --- the pieces both topologies share ---------------------------------------------------------

# A boosted gate node crossing the VDD rail: from a row-1 output column xo (its P strip pstrip,
# row-local {lo hi}) Metal1 down to a gate contact 0.22 (M1.e) above the rail at xc, GatPoly from
# it down through the rail to row 0 (y 3.375, where the output pair takes it on). Labelled on
# that GatPoly. Returns the Metal1 box from the column to the contact (cell).
proc fl::gate_crossing {name xo pstrip xc} {
    set ypc [expr {$fl::ROW + $fl::RAIL_HW + 0.22 + 0.08}]
    set yrow0 [expr {$fl::P_Y1 + $fl::GEXT}]
    fl::m1 [expr {$xo - 0.13}] [expr {$ypc - 0.08}] [expr {$xo + 0.13}] [fl::ry 1 [lindex $pstrip 0]]
    set h [list [expr {min($xo,$xc) - 0.13}] [expr {$ypc - 0.08}] [expr {max($xo,$xc) + 0.13}] [expr {$ypc + 0.08}]]
    fl::m1 {*}$h
    fl::polycontact $xc $ypc 0.26 0.16
    fl::rect poly [expr {$xc - $fl::GL/2.0}] $yrow0 [expr {$xc + $fl::GL/2.0}] [expr {$ypc - 0.15}]
    fl::node_label $name poly $xc [expr {$yrow0 + 0.05}]
    return $h
}

# Router access of a Metal1 pin: the x on the Metal2 track grid (k * SITE_W from the cell origin)
# where a Via1's Metal1 enclosure (0.29 x 0.21, either way round) lies wholly on one of the
# boxes at a y on the Metal1 track grid (k * 0.42). Stops the build unless there are two.
# Returns the x of the access points.
proc fl::pin_access {name boxes} {
    set g $fl::GRID
    set xs {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        foreach {ex ey} {0.145 0.105 0.105 0.145} {
            for {set i [expr {int(ceil(($x1 + $ex)/$g - 1e-6))}]} {$i*$g <= $x2 - $ex + 1e-6} {incr i} {
                set j [expr {int(ceil(($y1 + $ey)/0.42 - 1e-6))}]
                if {$j*0.42 <= $y2 - $ey + 1e-6 && [lsearch $xs $i] < 0} { lappend xs $i }
            }
        }
    }
    if {[llength $xs] < 2} { error "pin $name: [llength $xs] on-grid access point(s), two needed" }
    return [lmap i [lsort -integer $xs] {expr {$i*$g}}]
}

# A Metal2 bus joining the pieces of one node in row 1 (a driver of several bootstrap units): a
# Via1 at each x of xs, at cell y, on a Metal1 pad (pad {w h}: 0.26 x 0.30 on a contact strip,
# 0.45 x 0.21 on a gate contact's Metal1 in the gap), and one Metal2 line 0.26 wide through them,
# 0.15 past the end vias. Labelled name (Metal2) unless name is "". Returns {x1 x2 y}.
proc fl::m2_bus {name y xs {pad {0.26 0.30}}} {
    set xs [lsort -real $xs]
    foreach x $xs {
        fl::sq via1 $x $y $fl::VIA_W
        fl::sq m1 $x $y {*}$pad
    }
    set x1 [expr {[lindex $xs 0] - 0.15}]; set x2 [expr {[lindex $xs end] + 0.15}]
    fl::rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    if {$name ne ""} { fl::node_label $name m2 [expr {[lindex $xs 0] + 0.15}] $y }
    return [list $x1 $x2 $y]
}

# The inverter A -> vx in row 0, nf fingers (even: rails at both ends) of wn / wp, its first
# column at x xl. Rail columns strapped, output columns joined (in the gap when nf > 2), the
# gates joined above the PMOS Activ (y 3.375 .. 3.56) and the first one run up to cell y atop
# (where the bootstrap block takes A), the A gate contact in the gap at the last column. Its
# Metal1 (the pin) runs right far enough to hold two router access points (fl::pin_access) at
# y 1.68. The first output column runs down to the plate's stack at y 0.60 (vx).
# Returns a dict: ic ig (columns, gates) apin (pin box) xvx (vx stack x) cut (a Metal1 box
# across the vx column in the gap: erased, vx splits).
proc fl::boost_inverter {xl nf wn wp atop} {
    if {$nf % 2} { error "inverter fingers must be even (sources at both ends)" }
    set x0 [expr {$xl - $fl::CW/2.0 - $fl::CENC}]
    set ni [fl::mosw n 0 $x0 $nf $wn]
    set pi [fl::mosw p 0 $x0 $nf $wp]
    set ic [dict get $ni cols]
    set ig [dict get $ni gates]
    fl::inverter_columns $ni $pi
    if {$nf > 2} { fl::rm1 0 [expr {[lindex $ic 1] - 0.13}] 1.47 [expr {[lindex $ic end-1] + 0.13}] 1.73 }
    foreach g $ig {
        fl::poly 0 $g $fl::N_Y1 $fl::P_Y0
        fl::poly 0 $g $fl::P_Y1 3.56
    }
    fl::rrect poly 0 [expr {[lindex $ig 0] - $fl::GL/2.0}] 3.375 [expr {[lindex $ig end] + $fl::GL/2.0}] 3.56
    fl::rect poly [expr {[lindex $ig 0] - $fl::GL/2.0}] 3.375 [expr {[lindex $ig 0] + $fl::GL/2.0}] $atop
    # A gate contact in row 0's gap at the inverter's last (source) column
    set xa [lindex $ic end]
    set ya 1.70
    fl::rect poly [expr {[lindex $ig end] - $fl::GL/2.0}] [expr {$ya - 0.15}] [expr {$xa + 0.15}] [expr {$ya + 0.15}]
    fl::rect pc [expr {$xa - 0.08}] [expr {$ya - 0.08}] [expr {$xa + 0.08}] [expr {$ya + 0.08}]
    # the pin: on to the second Metal2 track it reaches (a Via1 enclosure 0.29 wide at y 1.68)
    set ga [expr {ceil(($xa - 0.13 + 0.145)/$fl::GRID - 1e-6)*$fl::GRID}]
    set xe [expr {ceil(max($xa + 0.45, $ga + $fl::GRID + 0.145)/0.005 - 1e-6)*0.005}]
    set apin [list [expr {$xa - 0.13}] [expr {$ya - 0.13}] $xe [expr {$ya + 0.13}]]
    fl::m1 {*}$apin
    # vx: first output column down to the plate's stack
    set xvx [lindex $ic 1]
    fl::rm1 0 [expr {$xvx - 0.13}] 0.45 [expr {$xvx + 0.13}] [lindex [lindex [dict get $ni strips] 1] 1]
    set cut [list [expr {$xvx - 0.16}] 1.45 [expr {$xvx + 0.16}] 1.95]
    return [dict create ic $ic ig $ig apin $apin xvx $xvx cut $cut]
}

# The output pair MN1 / MP1 in row 0: nf fingers (even: rails at both ends) of wn / wp, the last
# gate under the vp crossing xvp. Rail columns strapped, output columns joined N to P and in the
# gap by the X bar (the pin: y 1.55 .. 1.81, so a Via1 enclosure 0.21 high fits at y 1.68); MP1's
# gates joined above its Activ (Gat.d 0.07 to the n-tap strip) under the vp crossing; MN1's gates
# up into the gap, a bar to the vn riser at xvn, which rises to the rail.
# Returns a dict: oc og (columns, gates) xpin (the X bar) gap gap_ok (Metal1 boxes that widen a
# strip to 0.175 / 0.180 um of a strip of another net, for the DRC edge test).
proc fl::output_pair {nf wn wp xvp xvn} {
    if {$nf % 2} { error "output pair fingers must be even (sources at both ends)" }
    set x0 [expr {$xvp - $fl::GL/2.0 - $fl::GC - $fl::CW/2.0 - ($nf-1)*$fl::PITCH - $fl::CW/2.0 - $fl::CENC}]
    set n2 [fl::mosw n 0 $x0 $nf $wn]
    set p2 [fl::mosw p 0 $x0 $nf $wp]
    set oc [dict get $n2 cols]
    set og [dict get $n2 gates]
    if {abs([lindex $og end] - $xvp) > 1e-6} { error "MP1's last gate is not under the vp crossing" }
    if {$xvn - $fl::GL/2.0 < [lindex $oc end] + $fl::CW/2.0 + $fl::CENC + 0.07 - 1e-6} { error "vn riser < 0.07 from the output pair's Activ" }
    fl::inverter_columns $n2 $p2
    # X: the drains joined in the gap
    set xpin [list [expr {[lindex $oc 1] - 0.13}] 1.55 [expr {[lindex $oc end-1] + 0.13}] 1.81]
    fl::m1 {*}$xpin
    # MN1 gates (vn): up into the gap, a bar to the vn riser, which rises to the crossing
    foreach g $og { fl::poly 0 $g $fl::N_Y1 1.65 }
    fl::rrect poly 0 [expr {[lindex $og 0] - $fl::GL/2.0}] 1.45 [expr {$xvn + $fl::GL/2.0}] 1.65
    fl::poly 0 $xvn 1.45 [expr {$fl::P_Y1 + $fl::GEXT}]
    # MP1 gates (vp): joined above the Activ under the vp crossing
    foreach g $og { fl::poly 0 $g $fl::P_Y1 3.56 }
    fl::rrect poly 0 [expr {[lindex $og 0] - $fl::GL/2.0}] 3.375 [expr {[lindex $og end] + $fl::GL/2.0}] 3.56
    # DRC edge boxes: X's first strip widened on the NMOS side toward the next (VSS) strip, 0.175
    # from it; that VSS column widened on the PMOS side toward the next (X) strip, 0.180 from it
    set x1 [lindex $oc 1]; set x2 [lindex $oc 2]
    set gap [list [expr {$x1 + 0.13}] 0.70 [expr {$x2 - 0.13 - 0.175}] 1.20]
    set gap_ok [list [expr {$x2 + 0.13}] 2.30 [expr {[lindex $oc 3] - 0.13 - 0.180}] 2.90]
    return [dict create oc $oc og $og xpin $xpin gap $gap gap_ok $gap_ok]
}

# --- the bootstrap block of each topology -----------------------------------------------------

# Leakage-free driver (Lu & Chuang, Figure 2): `units` bootstrap halves on each side in row 1.
# Half 0 of each side is the whole half of drive 4 (fl::boost_half): push-up left with its output
# column at xpush, pull-down right with its output column xpull = xpush + 1.21 (as near as the vn
# riser allows, GatPoly 0.07 from MP1's and the inverter's Activ). Further halves (a driver of
# drive 4 x units) are reduced to pass, precharge and keeper devices (the b2 devices MN6 MP3 /
# MP6 MN3 only switch a keeper gate and stay single), each 0.21 (Act.b) past the previous
# keeper, outward; their nodes join half 0's on Metal2 buses in row 1 (fl::m2_bus):
#   push-up: vp on the output columns' PMOS strips (y 4.70), vneg2 at the keeper gate contacts,
#            vneg1 on the b1 tracks along the NMOS band's rail side (half 0 then has no stack)
#   pull-down: vpos1 on the b1 tracks along the PMOS band's rail side, vpos2 at the keeper gate
#            contacts, vn on the output columns' NMOS strips (y 6.60)
# and all their A gates on a GatPoly bar above the NMOS band (0.07 from the widest NMOS Activ).
# The inverter A -> vx in row 0 under the pull-down half 0. sizes: dict of
#   push  dict pass_out pass_b2 keeper pre_out pre_b2   (MN4 MN6 MN5 MP2 MP3, um)
#   pull  dict pass_out pass_b2 keeper pre_out pre_b2   (MP4 MP6 MP5 MN2 MN3, um)
#   units inv_nf inv_wn inv_wp                          (halves a side, inverter fingers, widths)
# Drawn too: the A gates of both halves 0 on one GatPoly bar in the gap, the pull-down half 0's
# first gate running down onto the inverter's gates (A crosses the VDD rail there), and the vp
# and vn output columns brought to gate contacts just above the VDD rail, their GatPoly running
# down through the rail to row 0, where the output pair takes them on.
# Nodes labelled: vp vn (GatPoly), vneg1 vpos1 vx (Metal2), vneg2 vpos2 (GatPoly).
# Returns a dict: xvp xvn gaps (n-tap openings) inv (fl::boost_inverter) sneg spos (half 0's cap
# stacks) busn busp (the vneg1 / vpos1 buses, {} with one unit) center (x between the crossings)
# marks (fault boxes of this topology: mn6_drain).
proc fl::ee_block {sizes xpush {ystack 5.93}} {
    set k [dict get $sizes units]
    set xpull [expr {$xpush + 1.21}]
    set push [dict get $sizes push]; set pull [dict get $sizes pull]
    set stk [expr {$k == 1}]
    set bn [fl::boost_half neg 1 $xpush -1 $push {out vp b1 vneg1 b2 vneg2} $ystack {1.60 1.80} $stk]
    set bp [fl::boost_half pos 1 $xpull  1 $pull {out vn b1 vpos1 b2 vpos2} $ystack {1.60 1.80} $stk]
    set hn [list $bn]; set hp [list $bp]
    set rpush [dict replace $push pass_b2 0]; set rpull [dict replace $pull pass_b2 0]
    for {set i 1} {$i < $k} {incr i} {
        set xo [expr {[lindex [dict get [lindex $hn end] kcols] 1] - 0.51}]
        lappend hn [fl::boost_half neg 1 $xo -1 $rpush {out "" b1 "" b2 ""} $ystack {1.60 1.80} 0]
        set xo [expr {[lindex [dict get [lindex $hp end] kcols] 1] + 0.51}]
        lappend hp [fl::boost_half pos 1 $xo 1 $rpull {out "" b1 "" b2 ""} $ystack {1.60 1.80} 0]
    }
    # A bar across row 1's gap from one half 0 to the other
    set abar [dict get $bn abar]
    fl::rrect poly 1 [expr {[lindex [dict get $bn gates] 0] - $fl::GL/2.0}] [lindex $abar 0] \
                     [expr {[lindex [dict get $bp gates] 0] + $fl::GL/2.0}] [lindex $abar 1]
    # vp: beside the push-up precharge Activ (Cont 0.14 from it, Cnt.e); vn: 0.30 left of the
    # pull-down output column (GatPoly 0.18 from the A crossing, 0.07 from the inverter Activ)
    set xvp [expr {$xpush + $fl::CW/2.0 + $fl::CENC + 0.14 + $fl::CW/2.0}]
    set xvn [expr {$xpull - 0.30}]
    fl::gate_crossing vp $xpush [lindex [dict get [dict get $bn pre] strips] 0] $xvp
    fl::gate_crossing vn $xpull [lindex [dict get [dict get $bp pass] strips] 0] $xvn
    # inverter A -> vx in row 0, its first column under the pull-down output column; its first
    # gate runs up onto the pull-down half's first (A) gate
    set ytop1 [fl::ry 1 [expr {[lindex [lindex [dict get [dict get $bp pass] ys] 0] 1] + $fl::GEXT}]]
    set inv [fl::boost_inverter $xpull [dict get $sizes inv_nf] [dict get $sizes inv_wn] [dict get $sizes inv_wp] $ytop1]
    if {abs([lindex [dict get $inv ig] 0] - [lindex [dict get $bp gates] 0]) > 1e-6} { error "A crossing misaligned" }
    set gaps {}
    foreach x [list $xvp $xvn [lindex [dict get $inv ig] 0]] { lappend gaps [list [expr {$x - 0.135}] [expr {$x + 0.135}]] }
    set busn {}; set busp {}
    if {$k > 1} {
        # buses (Metal2) joining every half's nodes to half 0's
        set c0 {}; set kp {}; set c1 {}
        foreach h $hn { lappend c0 [lindex [dict get $h cols] 0]; lappend kp [lindex [dict get $h kpad] 0]; lappend c1 [lindex [dict get $h cols] 1] }
        fl::m2_bus "" 4.70 $c0
        fl::m2_bus "" [lindex [dict get $bn kpad] 1] $kp {0.45 0.21}
        set busn [fl::m2_bus vneg1 [dict get $bn btrack] $c1]
        set c0 {}; set kp {}; set c1 {}
        foreach h $hp { lappend c0 [lindex [dict get $h cols] 0]; lappend kp [lindex [dict get $h kpad] 0]; lappend c1 [lindex [dict get $h cols] 1] }
        fl::m2_bus "" 6.60 $c0
        fl::m2_bus "" [lindex [dict get $bp kpad] 1] $kp {0.45 0.21}
        set busp [fl::m2_bus vpos1 [dict get $bp btrack] $c1]
        # every half's A gates on a bar above the NMOS band (push-up: pass band; pull-down: precharge)
        set nmax 0
        foreach d [list $push $pull] f {{pass_out pass_b2 keeper} {pre_out pre_b2}} { foreach key $f { set nmax [expr {max($nmax, [dict get $d $key])}] } }
        set ab0 [expr {[lindex [fl::band n $nmax] 0] - 0.07}]
        set ab1 [expr {$ab0 - 0.20}]
        set gx {}
        foreach h [concat $hn $hp] ch [concat [lrepeat $k pass] [lrepeat $k pre]] {
            foreach g [dict get $h gates] y [dict get [dict get $h $ch] ys] {
                fl::poly 1 $g $ab0 [lindex $y 0]
                lappend gx $g
            }
        }
        set gx [lsort -real $gx]
        fl::rrect poly 1 [expr {[lindex $gx 0] - $fl::GL/2.0}] $ab1 [expr {[lindex $gx end] + $fl::GL/2.0}] $ab0
    }
    # fault: MN6's drain (vneg2 side, the push-up pass band's b2 column) cut from vneg2: the
    # column's Metal1 between its NMOS strip and the keeper gate's Metal1 in the gap
    set x2 [lindex [dict get $bn cols] 2]
    set s2 [lindex [dict get [dict get $bn pass] strips] 2]
    set yk [expr {[fl::ry 1 [expr {$fl::N_GAPEDGE + 0.24}]] + 0.08}]
    set marks [list [list mn6_drain m1 [expr {$x2 - 0.17}] [expr {$yk + 0.03}] [expr {$x2 + 0.18}] [expr {[fl::ry 1 [lindex $s2 1]] - 0.03}]]]
    return [dict create xvp $xvp xvn $xvn gaps $gaps inv $inv sneg [dict get $bn stack] spos [dict get $bp stack] \
        busn $busn busp $busp center [expr {($xvp + $xvn)/2.0}] marks $marks]
}

# Conventional driver (Lu & Chuang, Figure 1, read as cells/fl_bufrc_conv_4/fl_bufrc_conv_4.spice):
# the bootstrap block in one chain across row 1, `units` units of three gates from x c0, every
# other unit mirrored so neighbours share their v1p or v1n column:
#   NMOS band:  [v1p] A [v2p] vx [VSS] A [v1n] A [VSS] vx [v2p] A [v1p] ...   MN3 MN4 MN2 | MN2 MN4 MN3
#   PMOS band:  [v1p] A [VDD] vx [v2n] A [v1n] A [v2n] vx [VDD] A [v1p] ...   MP2 MP4 MP3 | MP3 MP4 MP2
# so each unit's MN4 and MP4 share one vx gate line, the only node that must reach row 1 from the
# inverter: it runs down past MP4 through the VDD rail into row 0 and takes a gate contact there,
# above MN1's gate bar; Metal1 in row 0's gap joins these contacts to the inverter's output
# column. The A gates are joined by a GatPoly bar above the NMOS band (0.07 from MN2's Activ,
# 0.17 from the p-tap strip), which the inverter's first gate reaches from row 0 past the last
# column. With one unit, v2p and v2n go to their caps' stacks in row 1's gap (c1's NMOS strip
# down, c2's PMOS strip up); with more, each node's columns join on a Metal2 bus in row 1
# (fl::m2_bus: v1p y 4.70 on the PMOS strips, v2n 5.285 on the PMOS strips, v1n 5.85 across the
# gap, v2p 6.38 on the NMOS strips), where the caps land. The vx gates' Cont-to-gate spaces are
# widened (0.205) so v2p's and v2n's columns sit 0.70 apart (one unit: the stacks' Metal5
# islands 0.24 apart, M5.e). v1p and v1n take the gate crossings: vp left of c0 (Cont 0.14 from
# MP2's Activ) over MP1's last gate, vn just right of c2 under MP3 (its GatPoly 0.18 from the vx
# gate's); the inverter's first column 0.03 right of the last column, so its first gate (A)
# rises 0.07 past that column's Activ. sizes: dict of
#   push  dict pass keeper pre      (MN3 MN4 MP2, um)
#   pull  dict pass keeper pre      (MP3 MP4 MN2, um)
#   units inv_nf inv_wn inv_wp      (units, inverter fingers, finger widths)
# Nodes labelled: v1p v1n (GatPoly), v2p v2n vx (Metal2).
# Returns a dict as fl::ee_block's; marks (one unit): mn3_cbp_cut (v2p: c1's Metal1 between
# MN3/MN4's strip and Cbp's stack; with more units the caps' Metal4 run gives it).
proc fl::conv_block {sizes c0 {ystack 5.93}} {
    set k [dict get $sizes units]
    set push [dict get $sizes push]; set pull [dict get $sizes pull]
    set un [list [dict get $push pass] [dict get $push keeper] [dict get $pull pre]]
    set up [list [dict get $push pre]  [dict get $pull keeper] [dict get $pull pass]]
    set rn {v1p v2p VSS v1n}; set rp {v1p VDD v2n v1n}
    set nw {}; set pw {}; set roln {}; set rolp {}
    for {set u 0} {$u < $k} {incr u} {
        if {$u % 2 == 0} { set a $un; set b $up; set c $rn; set d $rp } else {
            set a [lreverse $un]; set b [lreverse $up]; set c [lreverse $rn]; set d [lreverse $rp] }
        set nw [concat $nw $a]; set pw [concat $pw $b]
        if {$u == 0} { set roln $c; set rolp $d } else { set roln [concat $roln [lrange $c 1 end]]; set rolp [concat $rolp [lrange $d 1 end]] }
    }
    set gcs [fl::chain_gcs [list $nw $pw]]
    # the vx gates: Cont-to-gate spaces so that their two columns are 0.70 apart
    set sv [expr {(0.70 - $fl::CW - $fl::GL)/2.0}]
    for {set j 1} {$j < 3*$k} {incr j 3} {
        lassign [lindex $gcs $j] a b
        lset gcs $j [list [expr {max($a,$sv)}] [expr {max($b,$sv)}]]
    }
    set c [fl::chain_cols $c0 1 $gcs]
    set cols [dict get $c cols]; set gates [dict get $c gates]
    set nch [fl::mos_chain n 1 $cols $gates $nw]
    set pch [fl::mos_chain p 1 $cols $gates $pw]
    set ns [dict get $nch strips]; set ps [dict get $pch strips]
    # gates straight across the gap (the N band's gap edge to the P band's)
    foreach g $gates { fl::poly 1 $g $fl::N_GAPEDGE $fl::P_GAPEDGE }
    set ysr [expr {$fl::H - $ystack}]
    set hs [expr {$fl::VIA_W/2.0 + 0.05}]
    set bus [dict create v1p {} v1n {} v2p {} v2n {}]
    for {set j 0} {$j <= 3*$k} {incr j} {
        set xc [lindex $cols $j]
        set a [lindex $roln $j]; set b [lindex $rolp $j]
        if {$a eq $b} {
            # v1p / v1n: NMOS and PMOS strips joined across the gap
            fl::rm1 1 [expr {$xc - 0.13}] [lindex [lindex $ns $j] 0] [expr {$xc + 0.13}] [lindex [lindex $ps $j] 1]
            dict lappend bus $a $xc
            continue
        }
        if {$b eq "VDD"} { fl::strap_to_rail p 1 $xc [lindex $ps $j] }
        if {$a eq "VSS"} { fl::strap_to_rail n 1 $xc [lindex $ns $j] }
        foreach role [list $a $b] s [list [lindex $ns $j] [lindex $ps $j]] {
            if {$role ne "v2p" && $role ne "v2n"} continue
            if {$k == 1} {
                # v2p: c1's NMOS strip down into the gap to Cbp's stack; v2n: c2's PMOS strip up
                fl::rm1 1 [expr {$xc - 0.13}] [expr {min([lindex $s 0], $ysr - $hs)}] [expr {$xc + 0.13}] [expr {max([lindex $s 1], $ysr + $hs)}]
                fl::via_stack $xc $ystack 1 4 0 1
                fl::node_label $role m2 [expr {$xc + 0.15}] $ystack
            } else {
                dict lappend bus $role $xc
            }
        }
    }
    lassign $cols x0 x1 x2 x3
    lassign $gates g0 g1 g2
    # crossings of v1p and v1n
    set xvp [expr {$x0 - $fl::CW/2.0 - $fl::CENC - 0.14 - $fl::CW/2.0}]
    set xvn [expr {$x2 + 0.10}]
    if {$xvn - 0.15 < $g1 + $fl::GL/2.0 + 0.18 - 1e-6} { error "vn contact < 0.18 from the vx gate" }
    fl::gate_crossing v1p $x0 [lindex $ps 0] $xvp
    fl::gate_crossing v1n $x3 [lindex $ps 3] $xvn
    # the A bar above the NMOS band: 0.07 from the widest NMOS finger's Activ
    set nmax [tcl::mathfunc::max {*}$nw]
    set ab0 [expr {[lindex [fl::band n $nmax] 0] - 0.07}]
    set ab1 [expr {$ab0 - 0.20}]
    # the inverter: first column 0.03 right of the last column, its first gate up to the A bar
    set xl [lindex $cols end]
    set inv [fl::boost_inverter [expr {$xl + 0.03}] [dict get $sizes inv_nf] [dict get $sizes inv_wn] [dict get $sizes inv_wp] [fl::ry 1 $ab1]]
    set xa [lindex [dict get $inv ig] 0]
    if {$xa - $fl::GL/2.0 < $xl + $fl::CW/2.0 + $fl::CENC + 0.07 - 1e-6} { error "A riser < 0.07 from the last column's Activ" }
    fl::rrect poly 1 [expr {$g0 - $fl::GL/2.0}] $ab1 [expr {$xa + $fl::GL/2.0}] $ab0
    set gx {}
    for {set j 0} {$j < 3*$k} {incr j} {
        if {$j % 3 == 1} { lappend gx [lindex $gates $j]; continue }
        fl::poly 1 [lindex $gates $j] $ab0 [lindex [lindex [dict get $nch ys] $j] 0]
    }
    # the vx gates: down past MP4 through the rail into row 0, a contact 0.20 above MN1's gate
    # bar (y 1.45 .. 1.65), Metal1 in the gap (between the NMOS and PMOS strips, 0.18 from each)
    # to the inverter's output column
    set yvc 2.00
    foreach g $gx {
        fl::rect poly [expr {$g - $fl::GL/2.0}] [expr {$yvc + 0.15}] [expr {$g + $fl::GL/2.0}] [fl::ry 1 $fl::P_GAPEDGE]
        fl::polycontact $g $yvc
        fl::m1 [expr {$g - 0.13}] 1.60 [expr {$g + 0.13}] [expr {$yvc + 0.13}]
    }
    set xvx [dict get $inv xvx]
    fl::m1 [expr {$g1 - 0.13}] 1.60 [expr {$xvx + 0.13}] 1.86
    set gaps {}
    foreach x [concat $xvp $gx $xvn $xa] { lappend gaps [list [expr {$x - 0.135}] [expr {$x + 0.135}]] }
    set busn {}; set busp {}; set marks {}
    if {$k == 1} {
        # fault: v2p cut between MN3 / MN4 (c1's NMOS strip) and Cbp's stack
        set s1 [lindex $ns 1]
        lappend marks [list mn3_cbp_cut m1 [expr {$x1 - 0.17}] [expr {$ystack + $hs + 0.03}] [expr {$x1 + 0.17}] [expr {[fl::ry 1 [lindex $s1 1]] - 0.03}]]
    } else {
        # (a node in one column has nothing to join)
        foreach {nm y} {v1p 4.70 v1n 5.85} { if {[llength [dict get $bus $nm]] > 1} { fl::m2_bus "" $y [dict get $bus $nm] } }
        set busp [fl::m2_bus v2n 5.285 [dict get $bus v2n] {0.26 0.36}]
        set busn [fl::m2_bus v2p 6.38 [dict get $bus v2p] {0.26 0.36}]
    }
    return [dict create xvp $xvp xvn $xvn gaps $gaps inv $inv sneg [list $x1 $ystack] spos [list $x2 $ystack] \
        busn $busn busp $busp center [expr {($x0 + $xl)/2.0}] marks $marks]
}

# --- two tall boost caps ----------------------------------------------------------------------

# Two boost caps both taller than a MIM under its TopVia1 may be (fl::boost_caps), over the cell
# on one plate, both TopVia1s in one gap between them, the gap centred at x xt:
#   [cneg's MIM] [gap 2.60] [cpos's MIM], MIMs from y 0.72 (their plates 0.12 over the bottom edge)
# cneg's TopVia1 low in the gap (y 1.64: its TopMetal1 band 0.82 over the bottom edge), cpos's
# high (y 5.92: 0.82 under the top edge, or lower for a shorter cpos), so their TopMetal1 bands
# (1.64 high, TM1.a) keep TM1.b; each band runs from its Vmim (in its MIM, 0.20 from the gap-side
# edge) to its TopVia1 and ends 0.67 from the other MIM (MIM.e); each TopVia1 is 1.19 from its
# Vmim (Magic: 1.117), each island 0.39 from the plates (M5.e), with its Via4 beside the TopVia1
# on the side away from the other island, 1.2 from the MIMs (Magic: 0.81). The plate: both caps'
# plates and a bridge under cneg's island, with the plate's Via4 (to vx) 0.91 from both MIMs,
# nearest the vx stack. Each island's Via4 goes on in Metal4 (0.30 wide, under the MIMs) to its
# node's Metal2 bus: horizontally away from the gap (cneg's left, cpos's right) to x = xt -/+ 0.65,
# or further to land on the bus, then vertically to it (the bus drawn on in Metal2 to there if
# it lies all on the gap's other side), where Via3 and
# Via2 land. The runs are as wide as the Metal4 pads (0.40), so their corners leave no notch.
# cneg cpos: {w h}; busn busp: {x1 x2 y} (fl::m2_bus); vxdrop {x y y4} as fl::boost_caps.
# Returns a dict as fl::boost_caps (cn cp plate plates via4) and cut (a Metal4 box across cneg's
# vertical run: erased, cneg's top plate is cut from its devices).
proc fl::boost_caps_tall {cneg cpos xt busn busp vxdrop} {
    lassign $cneg wn hn; lassign $cpos wp hp
    set e $fl::MIM_ENC; set W $fl::W
    set G 2.60; set yb 0.72
    set xn [expr {$xt - $G/2.0 - $wn}]; set xp [expr {$xt + $G/2.0}]
    if {$xn < $yb - 1e-6 || $xp + $wp > $W - $yb + 1e-6} { error "tall boost caps $wn + $wp um with their gap at x $xt do not fit a $W um cell" }
    foreach h [list $hn $hp] { if {$h > $fl::H - 2*$yb + 1e-6} { error "boost cap $h um tall: the cell holds [expr {$fl::H - 2*$yb}] um" } }
    set hv [expr {$fl::VMIM_W/2.0}]; set htv [expr {$fl::TV_W/2.0}]
    set ht [expr {$htv + $fl::TV_M6}]
    set hb [expr {$fl::TM1_W/2.0}]
    set y1 [expr {2*$hb}]
    set y2 [expr {min($fl::H - 2*$hb, $yb + $hp - $fl::VMIM_INSET - $hv)}]
    if {$y2 - $y1 < 2*$fl::TM1_W - 1e-6} { error "boost cap cpos $hp um tall: too short for its TopVia1 high in the gap" }
    if {$y1 + $hv > $yb + $hn - $fl::VMIM_INSET + 1e-6} { error "boost cap cneg $hn um tall: too short for its Vmim" }
    set cxn [expr {$xn + $wn - $fl::VMIM_INSET - $hv}]
    set cxp [expr {$xp + $fl::VMIM_INSET + $hv}]
    set tmn [list [expr {$cxn - $hv - $fl::VMIM_M6}] [expr {$y1 - $hb}] [expr {$xt + $ht}] [expr {$y1 + $hb}]]
    set tmp [list [expr {$xt - $ht}] [expr {$y2 - $hb}] [expr {$cxp + $hv + $fl::VMIM_M6}] [expr {$y2 + $hb}]]
    set y4n [expr {$y1 + $htv + 0.10 + $fl::VIA_W/2.0}]
    set y4p [expr {$y2 - $htv - 0.10 - $fl::VIA_W/2.0}]
    # one TopMetal1 keep-out over both caps and the gap (Magic spaces TopMetal1 1.64 from obsm6
    # unless they touch); painted first, the caps' TopMetal1 over it
    set k $fl::MIM_TM1
    tech unlock obsm6
    fl::rect obsm6 [expr {$xn - $k}] [expr {$yb - $k}] [expr {$xp + $wp + $k}] [expr {$yb + max($hn,$hp) + $k}]
    set cn [fl::mim_cap $xn $yb $wn $hn [dict create cx $cxn cy $y1 tvx $xt tvy $y1 sx $xt sy $y4n sy4 $y4n tm1 $tmn stack 0]]
    set cp [fl::mim_cap $xp $yb $wp $hp [dict create cx $cxp cy $y2 tvx $xt tvy $y2 sx $xt sy $y4p sy4 $y4p tm1 $tmp stack 0]]
    # the bridge under cneg's island, 0.24 from it (M5.e)
    set bridge [list [expr {$xn + $wn + $e}] [expr {$yb - $e}] [expr {$xp - $e}] [expr {[lindex [dict get $cn island] 1] - 0.24}]]
    fl::rect m5 {*}$bridge
    lassign $vxdrop xs ys y4
    set x4 [expr {round(min(max($xs, $xn + $wn + 0.91), $xp - 0.91)/0.005)*0.005}]
    if {$y4 + $fl::VIA_W/2.0 + 0.05 > [lindex $bridge 3] + 1e-6} { error "the plate's Via4 is off the bridge" }
    fl::plate_drop $x4 $y4 $xs $ys 1
    # each island's Metal4 run to its bus
    set runs {}
    foreach bus [list $busn $busp] y4i [list $y4n $y4p] d {-1 1} {
        lassign $bus bx1 bx2 by
        # 0.65 from the gap's centre on its side, or further to stay on the bus
        if {$d < 0} { set xa [expr {min($xt - 0.65, $bx2 - 0.2)}] } else { set xa [expr {max($xt + 0.65, $bx1 + 0.2)}] }
        set xa [expr {round($xa/0.005)*0.005}]
        # the bus on to the landing (Metal2, its own width)
        if {$xa - 0.15 < $bx1} { fl::rect m2 [expr {$xa - 0.15}] [expr {$by - 0.13}] $bx1 [expr {$by + 0.13}] }
        if {$xa + 0.15 > $bx2} { fl::rect m2 $bx2 [expr {$by - 0.13}] [expr {$xa + 0.15}] [expr {$by + 0.13}] }
        set hp4 [expr {$fl::PAD/2.0}]
        fl::rect m4 [expr {min($xt,$xa) - $hp4}] [expr {$y4i - $hp4}] [expr {max($xt,$xa) + $hp4}] [expr {$y4i + $hp4}]
        fl::rect m4 [expr {$xa - $hp4}] [expr {min($y4i,$by) - $hp4}] [expr {$xa + $hp4}] [expr {max($y4i,$by) + $hp4}]
        fl::via_stack $xa $by 2 4 0 1
        lappend runs [list $xa $y4i $by]
    }
    set h4 [expr {$fl::VIA_W/2.0}]
    set v4 [list [expr {$x4 - $h4}] [expr {$y4 - $h4}] [expr {$x4 + $h4}] [expr {$y4 + $h4}]]
    fl::mim_check [list $cn $cp] [list $v4] [list $bridge]
    lassign [lindex $runs 0] xa ya yb4
    set ym [expr {round(($ya + $yb4)/2.0/0.005)*0.005}]
    set cut [list [expr {$xa - 0.20}] [expr {$ym - 0.10}] [expr {$xa + 0.20}] [expr {$ym + 0.10}]]
    set bb [list [expr {$xn - $e}] [expr {$yb - $e}] [expr {$xp + $wp + $e}] [expr {$yb + max($hn,$hp) + $e}]]
    return [dict create cn $cn cp $cp plate $bb plates [list [dict get $cn plate] $bridge [dict get $cp plate]] via4 [list $x4 $y4] cut $cut]
}

# --- the whole cell ---------------------------------------------------------------------------

# A bootstrapped driver of topology ee | conv in the cell fl::begin opened: the bootstrap block
# of the topology (fl::ee_block from its push-up output column, fl::conv_block from its first
# column: anchor) and what both share: the inverter (drawn by the block, which places it), the
# two boost caps over the cell on the vx plate (fl::boost_caps; fl::boost_caps_tall, gap at x xt,
# when both are taller than fl::boost_caps allows), the output pair (fl::output_pair), rails,
# taps, NWell and pins (A 1, X 2, VDD 3, VSS 4), each pin checked for two router access points
# (fl::pin_access). sizes: the block's dict plus
#   out_nf out_wn out_wp     output pair fingers and finger widths (MN1, MP1)
#   cneg cpos                MIM sides or {w h} (um) of the push-up and pull-down caps
#   capnames                 their names for the marks, e.g. {cneg cpos} | {cbp cbn}
# Marks (fl::mark): cap_top_contact_<name> (each cap's only Vmim), cap_bottom_contact (the
# plate's only Via4 to vx), inner_cut (the inverter's vx column in the gap), m1_gap / m1_gap_ok
# (the DRC edge boxes of fl::output_pair), and the block's own (conv with several units: its
# mn3_cbp_cut is the caps' Metal4 run).
proc fl::boost_driver {topo sizes anchor {xt ""}} {
    switch -- $topo {
        ee      { set bb [fl::ee_block $sizes $anchor] }
        conv    { set bb [fl::conv_block $sizes $anchor] }
        default { error "topology $topo: ee | conv" }
    }
    set inv [dict get $bb inv]
    set xvx [dict get $inv xvx]
    if {$xt eq ""} {
        set caps [fl::boost_caps [dict get $sizes cneg] [dict get $sizes cpos] \
            [dict get $bb sneg] [dict get $bb spos] [list $xvx 0.60 0.33]]
    } else {
        set caps [fl::boost_caps_tall [dict get $sizes cneg] [dict get $sizes cpos] $xt \
            [dict get $bb busn] [dict get $bb busp] [list $xvx 0.60 0.33]]
    }
    fl::node_label vx m2 [expr {$xvx + 0.15}] 0.60
    set op [fl::output_pair [dict get $sizes out_nf] [dict get $sizes out_wn] [dict get $sizes out_wp] \
        [dict get $bb xvp] [dict get $bb xvn]]
    fl::rails
    fl::taps [dict get $bb gaps]
    fl::nwell
    fl::pin A 1 {*}[dict get $inv apin] input
    fl::pin X 2 {*}[dict get $op xpin] output
    fl::supply_pins 3 4
    fl::pin_access A [list [dict get $inv apin]]
    fl::pin_access X [list [dict get $op xpin]]
    fl::edge_keep "pin A" [dict get $inv apin] $fl::M1_EDGE
    # marks
    lassign [dict get $sizes capnames] nneg npos
    fl::mark cap_top_contact_$nneg mimcc {*}[dict get [dict get $caps cn] vmim]
    fl::mark cap_top_contact_$npos mimcc {*}[dict get [dict get $caps cp] vmim]
    lassign [dict get $caps via4] x4 y4
    set h [expr {$fl::VIA_W/2.0}]
    fl::mark cap_bottom_contact via4 [expr {$x4 - $h}] [expr {$y4 - $h}] [expr {$x4 + $h}] [expr {$y4 + $h}]
    fl::mark inner_cut m1 {*}[dict get $inv cut]
    fl::mark m1_gap m1 {*}[dict get $op gap]
    fl::mark m1_gap_ok m1 {*}[dict get $op gap_ok]
    foreach m [dict get $bb marks] { fl::mark {*}$m }
    if {$topo eq "conv" && [dict exists $caps cut]} { fl::mark mn3_cbp_cut m4 {*}[dict get $caps cut] }
    return [dict create block $bb caps $caps out $op]
}

# --- the generators ---------------------------------------------------------------------------

# Device sizes of a bootstrapped driver of drive N (4, 8, 16):
#  - output pair as the kit's sg13g2_buf_N output stage: N fingers of 0.74 (MN1) / 1.12 um (MP1);
#  - inverter A -> vx N/2 fingers of 0.74 / 1.12 um (its load, the caps' bottom plate, grows as N);
#  - the bootstrap devices of drive 4 in N/4 units (ee: halves a side, the b2 devices single;
#    conv: chains of three gates), so the pass, precharge and keeper devices grow as the gate
#    capacitance the boosted nodes carry and the caps they precharge;
#  - the PMOS keeper that precharges the pull-down cap to VDD (ee's MP5, conv's MP4) is 0.45 um a
#    unit, not 0.30: at ss / -40 C / 0.54 V a 0.30 um keeper leaves that cap short of VDD at the end
#    of the bench's 100 ns half period (conv_4: v2n at 0.385 V, v1n only 1.3 mV past BOOST_MIN_V),
#    and the boost starts from there (conv_4: v1n +0.101 V with 0.30 um, +0.209 V with 0.45 um;
#    conv_8: +0.141 / +0.237 V; ee_16: +0.153 V with 0.30 um and a 10.46 um Cpos, +0.166 V with
#    0.45 um and 9.5 um); the push-up side's NMOS keeper gains nothing from it. fl_bufrc_ee_4 keeps
#    the 0.30 um of its signed-off schematic (its vpos1 is precharged in time: +0.152 V).
proc fl::boost_sizes {topo N} {
    if {$N % 4 || $N < 4} { error "drive $N: a multiple of 4" }
    set s [dict create units [expr {$N/4}] inv_nf [expr {$N/2}] inv_wn 0.74 inv_wp 1.12 \
        out_nf $N out_wn 0.74 out_wp 1.12]
    set kp [expr {$N == 4 && $topo eq "ee" ? 0.30 : 0.45}]
    if {$topo eq "ee"} {
        dict set s push [dict create pass_out 0.30 pass_b2 0.30 keeper 0.30 pre_out 1.12 pre_b2 0.30]
        dict set s pull [dict create pass_out 0.40 pass_b2 0.30 keeper $kp pre_out 0.74 pre_b2 0.30]
        dict set s capnames {cneg cpos}
    } else {
        dict set s push [dict create pass 0.30 keeper 0.30 pre 1.12]
        dict set s pull [dict create pass 0.40 keeper $kp pre 0.74]
        dict set s capnames {cbp cbn}
    }
    return $s
}

# Draw a script into a scratch cell (never saved) and return {error result bbox}: what the
# devices alone need, or whether a trial placement holds, before the cell is begun.
namespace eval fl { variable DRYN 0 }
proc fl::dry {script} {
    set marks $fl::MARKS
    load fl_dry[incr fl::DRYN] -silent
    set err [catch {uplevel 1 $script} res]
    select top cell
    set bb [box values]
    set fl::MARKS $marks
    return [list $err $res $bb]
}

# The cell: fl::bufrc_ee / fl::bufrc_conv NAME N CAPNEG CAPPOS, the caps a side or {w h} (um).
# The devices are drawn once alone to find their width; the cell is then the fewest sites that
# hold them and the caps, with the devices on the topology's site phase (PHASE: x of the anchor
# modulo SITE_W, so the n-tap contacts keep their places beside the crossings):
#  - caps under fl::boost_caps (one cap at most under its TopVia1's row: drive 4): the anchor is
#    the first on its phase where the tall cap fits left of its stack, the width the first that
#    then holds the other cap;
#  - two tall caps (fl::boost_caps_tall): the devices centred in the cell, the caps' gap over
#    the devices' centre as far as the caps allow.
namespace eval fl {
    variable PHASE [dict create ee 0.17 conv 0.09]
    variable PACTIV_EDGE [dict get $TEMPLATE PACTIV_EDGE]
    variable M1_EDGE [dict get $TEMPLATE M1_EDGE]
}
proc fl::boost_cell {topo name N capn capp args} {
    set s [fl::boost_sizes $topo $N]
    # size overrides: key value pairs merged into the sizes (push / pull merged key by key)
    foreach {key val} $args {
        if {$key in {push pull}} { dict set s $key [dict merge [dict get $s $key] $val] } else { dict set s $key $val }
    }
    dict set s cneg $capn; dict set s cpos $capp
    set g $fl::GRID
    set ph [dict get $fl::PHASE $topo]
    lassign [fl::dry [list fl::boost_devices $topo $s 0.0]] err res bb
    if {$err} { error $res }
    lassign $bb dl - dr -
    set cen [dict get $res center]
    set edge $fl::PACTIV_EDGE
    foreach c {capn capp} { if {[llength [set $c]] == 1} { set $c [list [set $c] [set $c]] } }
    lassign $capn wn hn; lassign $capp wp hp
    set room 4.13
    set tall [expr {$hn > $room + 1e-6 && $hp > $room + 1e-6}]
    set wd [expr {$dr - $dl + 2*$edge}]
    if {$tall} {
        set wc [expr {0.72 + $wn + 2.60 + $wp + 0.72}]
        set sites [expr {int(ceil(max($wc, $wd)/$g - 1e-6))}]
        set W [expr {$sites*$g}]
        # devices centred, on their phase
        set a [expr {($W - $dl - $dr)/2.0}]
        set a [expr {$ph + round(($a - $ph)/$g)*$g}]
        set a [expr {min(max($a, $edge - $dl), $W - $edge - $dr)}]
        set a [expr {$ph + floor(($a - $ph)/$g + 1e-6)*$g}]
        if {$a + $dl < $edge - 1e-6} { set a [expr {$a + $g}] }
        set xt [expr {min(max($a + $cen, 0.72 + $wn + 1.30), $W - 0.72 - $wp - 1.30)}]
        set xt [expr {round($xt/0.005)*0.005}]
        set tries [list [list $sites $a $xt]]
    } else {
        # the tall cap's stack from the dry run; it must have room for the cap left of it
        set sx [lindex [dict get $res [expr {$hn > $room ? "sneg" : "spos"}]] 0]
        set amin [expr {$edge - $dl}]
        if {$hn > $room} { set amin [expr {max($amin, 0.77 + 1.15 + $wn - $sx)}] }
        set a0 [expr {$ph + ceil(($amin - $ph)/$g - 1e-6)*$g}]
        set tries {}
        foreach da {0 1 2 3} {
            set a [expr {$a0 + $da*$g}]
            set need [expr {max($a + $dr + $edge, $a + $sx + 2.0 + ($hn > $room ? $wp : $wn))}]
            set s0 [expr {int(ceil($need/$g - 1e-6))}]
            foreach ds {0 1 2} { lappend tries [list [expr {$s0 + $ds}] $a ""] }
        }
        set tries [lsort -integer -index 0 $tries]
    }
    set last ""
    foreach t $tries {
        lassign $t sites a xt
        fl::begin $name $sites
        if {$a + $dl < $edge - 1e-6 || $a + $dr > $fl::W - $edge + 1e-6} { set last "devices off the cell"; continue }
        if {![catch {fl::boost_driver $topo $s $a $xt} res]} { return $res }
        set last $res
    }
    error "$name: no placement fits (last: $last)"
}
# The devices of a cell alone (the dry run of fl::boost_cell): the block and the output pair.
proc fl::boost_devices {topo sizes anchor} {
    if {$topo eq "ee"} { set bb [fl::ee_block $sizes $anchor] } else { set bb [fl::conv_block $sizes $anchor] }
    fl::output_pair [dict get $sizes out_nf] [dict get $sizes out_wn] [dict get $sizes out_wp] [dict get $bb xvp] [dict get $bb xvn]
    return $bb
}
proc fl::bufrc_ee {name N cneg cpos args} { fl::boost_cell ee $name $N $cneg $cpos {*}$args }
proc fl::bufrc_conv {name N cbp cbn args} { fl::boost_cell conv $name $N $cbp $cbn {*}$args }
