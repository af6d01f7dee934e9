# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of studies/ee_design/results.sh:
# fwd_reason holds when the junction currents exceed the static currents instead of staying
# below them. Its cases must then fail; the study never reads this file.
s/a < h \&\& b < l/a > h \&\& b > l/
