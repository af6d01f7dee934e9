# deliberate test bug, for tests/test_lib_verify.sh: a copy of verify/tol.awk whose tolerance is
# the smaller of its relative term and its floor instead of the larger.
s/^function tol_max(a, b) { return a > b ? a : b }$/function tol_max(a, b) { return a < b ? a : b }/
