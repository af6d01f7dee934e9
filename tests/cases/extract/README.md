# Extraction cases (tests/test_extract_sim.sh, section "one element order")

- `fl_inv_1_run1.rc.spice`, `fl_inv_1_run2.rc.spice`: two Magic extractions (signoff/extract,
  before canonical_netlist.sh) of the same fl_inv_1 layout, as Magic wrote them: the C lines in
  another order.
- `fl_bufrc_ee_4_run1.rc.spice`, `fl_bufrc_ee_4_run2.rc.spice`: the same for fl_bufrc_ee_4: 38
  coupling capacitors with their two nodes swapped and moved.
- `fl_inv_1_canonical.rc.spice`: what signoff/extract/canonical_netlist.sh must make of either
  fl_inv_1 run (written by it, then checked by reading it against the run: every R and C of the run, nodes in byte order,
  R then C lines sorted, renumbered; the devices and the .subckt line as written).
- `raw_order.sed`: a deliberate test bug, applied to a copy of signoff/extract/run_extract.sh:
  the copy leaves out canonical_netlist.sh, so two fresh extractions of fl_bufrc_ee_16 in
  Magic's own order must differ (they did in 6 of 6 runs, by 42-43 coupling capacitor lines).
