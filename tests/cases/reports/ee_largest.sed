# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of studies/ee_design/results.sh:
# largest_plates keeps the least plate area instead of the greatest. Its cases must then fail;
# the study never reads this file.
s/if (!n++ || a > m)/if (!n++ || a < m)/
