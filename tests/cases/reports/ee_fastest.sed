# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of studies/ee_design/results.sh:
# fastest takes the slowest option (the sort turned round). The cases of fastest (ee_fastest)
# must then fail; the study never reads this file.
/^fastest()/s/sort -g /sort -gr /
