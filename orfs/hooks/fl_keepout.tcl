# POST_DETAIL_PLACE_TCL (orfs/fl_gcd.config): the library's grid keep-out (README, "The cells in a
# flow"), once the cells have their final places: the platform's grid, made at floorplan, is
# rebuilt by its own script around every cell with shapes above Metal1 (the bootstrapped
# drivers' MIM plates and via stacks), which it makes FIRM. orfs/run.sh reads the line.
# FL_PDN_TCL: the platform's PDN_TCL (orfs/fl_gcd.config), which ORFS erases in this step.
source [file join $::env(FL_ROOT) openroad fl_pdn_keepout.tcl]
puts "GRID KEEPOUT: [fl_pdn_keepout $::env(FL_PDN_TCL)]"
