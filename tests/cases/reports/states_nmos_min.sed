# DELIBERATE TEST BUG, applied by tests/test_reports.sh to a copy of studies/ee_design/states.sh:
# an NMOS's gate drive is taken from the higher of its drain and source instead of the lower.
# The state cases must then fail; the study never reads this file.
s/(vg - (vd < vs ? vd : vs))/(vg - (vd > vs ? vd : vs))/
