# A deliberate test bug: tests/test_extract_sim.sh applies this to a copy of
# signoff/extract/run_extract.sh and must catch it. The copy keeps Magic's own element order (no
# canonical_netlist.sh), so two fresh runs of one cell must give two netlists; it finds the
# real scripts beside it through EXTRACT_HERE.
s|^here=.*|here="${EXTRACT_HERE:?}"|
s|^bash "\$here/canonical_netlist.sh" "\$net" > "\$net.tmp"|cp "$net" "$net.tmp"|
