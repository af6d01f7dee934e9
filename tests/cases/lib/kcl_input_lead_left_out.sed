# deliberate test bug, for tests/test_lib_verify.sh: a copy of verify/kcl.awk whose leakage
# counts the supply's lead only, the input's left out.
s|pin = (st == 1) ? -vdd \* ii : 0|pin = 0|
