# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py that writes
# cell_leakage_power as the larger state's leakage instead of the mean of the two.
s|fmt((lk0 + lk1) / 2 \* 1e12)|fmt(max(lk0, lk1) * 1e12)|
