# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py that takes
# rise_capacitance as the smallest input charge over the table instead of the largest.
s/c_r = max(max(r) for r in cin_r)/c_r = min(min(r) for r in cin_r)/
