# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py whose check of
# the corner's limits against the table axes has its comparisons reversed (a limit under the
# last index refused, one past it let through).
s/c\["max_transition"\] > c\["slews"\]\[-1\] or c\["max_capacitance"\] > c\["loads"\]\[-1\]/c["max_transition"] < c["slews"][-1] or c["max_capacitance"] < c["loads"][-1]/
