# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of studies/ee_design/states.sh:
# a PMOS's gate drive is taken from the lower of its drain and source instead of the higher.
# The state cases must then fail; the study never reads this file.
s/((vd > vs ? vd : vs) - vg)/((vd < vs ? vd : vs) - vg)/
