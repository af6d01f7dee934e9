# deliberate test bug, for tests/test_lib_compare.sh: a copy of char/compare_lib.py that takes
# the 1 % of the smaller of the two figures instead of the larger.
s/REL \* max(abs(x), abs(y))/REL * min(abs(x), abs(y))/
