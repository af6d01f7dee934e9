# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of reports/device_width.py:
# the sites are the greatest of the cell's and the devices' need instead of the least. The
# cases of device_width_cells.txt must then fail; the report never reads this file.
s|sites = min(round(w / SITE), max(1,|sites = max(round(w / SITE), min(1,|
