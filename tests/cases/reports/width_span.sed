# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of reports/device_width.py:
# the devices' span runs from the greatest left edge to the least right edge instead of from
# the least left to the greatest right. The cases of device_width_cells.txt must then fail;
# the report never reads this file.
s/else min(x1, b.left)/else max(x1, b.left)/
s/else max(x2, b.right)/else min(x2, b.right)/
