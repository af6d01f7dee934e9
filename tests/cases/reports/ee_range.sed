# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of studies/ee_design/results.sh:
# value_range's least and greatest change places in their tests. Its cases must then fail; the
# study never reads this file.
s/if (!n++ || \$1 + 0 < lo + 0) lo = \$1; if (n == 1 || \$1 + 0 > hi + 0) hi = \$1/if (!n++ || $1 + 0 > lo + 0) lo = $1; if (n == 1 || $1 + 0 < hi + 0) hi = $1/
