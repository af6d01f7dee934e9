# Deliberate test bug (tests/test_corner_temp.sh, section 1), applied to a copy of slowest_ok:
# SLOW_TEMP checked to be the fastest temperature instead of the slowest.
s/if (d\[t\]+0 > d\[s\]+0)/if (d[t]+0 < d[s]+0)/
