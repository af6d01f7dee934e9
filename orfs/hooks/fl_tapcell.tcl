# TAPCELL_TCL of the tap variant (orfs/run.sh --study): the platform's tapcell.tcl (cut_rows
# only: the kit has no tap cell, its cells carry their taps) plus fl_tap on every double row at
# FL_TAP_DISTANCE um (default 18; LU.a/LU.b ask a tie within 20 um), to compare the kit's
# latch-up rules with and without it.
cut_rows
tapcell -tapcell_master fl_tap -distance [expr {[info exists ::env(FL_TAP_DISTANCE)] ? $::env(FL_TAP_DISTANCE) : 18}]
