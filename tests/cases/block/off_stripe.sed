# test variant (not a bug), for tests/test_block.sh: a copy of block/pnr.tcl whose west-end
# drivers (and the logic and tie cells right of the first) start 19.2 um (40 sites) into the
# core instead of 4.8 um, past the platform grid's first TopMetal1 stripe (13.6 um from the
# core's edge, 2.2 um wide) and its spacing: no driver under a stripe (at 17.76 or 18.24 um the
# row's taps leave a gap of 24.5-25 um). The east end stays as it is, off the stripes.
s/\$core_x0 + \$end_gap\([ }]\)/$core_x0 + 19.2\1/g
