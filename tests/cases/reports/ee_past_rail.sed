# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of studies/ee_design/results.sh:
# past_rail keeps the least forward bias instead of the greatest. Its cases must then fail; the
# study never reads this file.
s/if (!c++ || b > m) m = b/if (!c++ || b < m) m = b/
