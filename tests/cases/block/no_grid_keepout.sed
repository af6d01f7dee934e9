# deliberate test bug, for tests/test_block.sh: a copy of block/pnr.tcl without the library's
# grid keep-out (openroad/fl_pdn_keepout.tcl): the platform's grid made at floorplan stays as it
# is, its TopMetal1 stripes and via stacks over the drivers placed under them.
/^puts "GRID KEEPOUT: \[fl_pdn_keepout /c\
puts "GRID KEEPOUT: none (deliberate test bug: the grid keep-out left out)"
