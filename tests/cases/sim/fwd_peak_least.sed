# Deliberate test bug: a patch for a COPY of sim/fwd_verdict.sh, made by tests/test_extract_sim.sh.
# It takes the least excursion of the nodes for the peak instead of the greatest; the forward-
# bias cases (peak first and last, one node over the limit) must catch it.
s/hi\[i\] - vdd > peak/hi[i] - vdd < peak/
s/-low\[i\] > peak/-low[i] < peak/
s/hi\[i\] - vdd > up/hi[i] - vdd < up/
s/-low\[i\] > dn/-low[i] < dn/
