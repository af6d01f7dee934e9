# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py that takes
# fall_capacitance as the smallest input charge over the table instead of the largest.
s/c_f = max(max(r) for r in cin_f)/c_f = min(min(r) for r in cin_f)/
