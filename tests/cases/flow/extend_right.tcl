# DELIBERATE TEST CHANGE, not part of the product: tests/test_flow.sh sources this into the cell
# script of a scratch copy of the repository to make one driver a site wider, and checks that
# `make all` rebuilds everything that width touches. No product script sources it.
# Widen a drawn cell by n empty sites at its right edge: the rails, the tap strips (a contact a
# site) and the NWell run on over them, as in a filler. Call after the cell's pins are made.
proc fl::extend_right {n} {
    set x0 $fl::W
    set fl::W [expr {$x0 + $n * $fl::GRID}]
    set hw $fl::RAIL_HW
    foreach yc [list 0 $fl::ROW $fl::H] {
        fl::rect m1 $x0 [expr {$yc - $hw}] $fl::W [expr {$yc + $hw}]
        set d [expr {$yc == $fl::ROW ? "nsd" : "psd"}]
        set c [expr {$yc == $fl::ROW ? "nsc" : "psc"}]
        fl::rect $d $x0 [expr {$yc - 0.15}] $fl::W [expr {$yc + 0.15}]
        for {set x [expr {$x0 + 0.16}]} {$x + 0.16 <= $fl::W - 0.16 + 1e-6} {set x [expr {$x + $fl::GRID}]} {
            fl::rect $c $x [expr {$yc - 0.08}] [expr {$x + 0.16}] [expr {$yc + 0.08}]
        }
    }
    fl::rect nwell $x0 $fl::NWELL_Y0 [expr {$fl::W + $fl::NWELL_EXT}] [expr {$fl::H - $fl::NWELL_Y0}]
    # mask hints that reached the old right edge (the kit's pSD band) reach the new one
    set hints $fl::HINTS
    set fl::HINTS {}
    foreach h $hints {
        lassign $h layer x1 y1 x2 y2
        if {$x2 >= $x0 - 1e-6} { set x2 [expr {$x2 + $fl::W - $x0}] }
        fl::hint $layer $x1 $y1 $x2 $y2
    }
    property FIXED_BBOX "0 0 $fl::W $fl::H"
}
