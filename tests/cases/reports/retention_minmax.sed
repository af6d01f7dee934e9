# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of studies/retention/retention.sh:
# the least and the greatest droop of a cell change places in the test of each droop against
# them (the least is kept where the greatest was, and the other way round). The cases of
# retention_droops.txt must then fail; the study never reads this file.
s/if (n++ == 0 || v > hi) hi = v; if (n == 1 || v < lo) lo = v/if (n++ == 0 || v < hi) hi = v; if (n == 1 || v > lo) lo = v/
