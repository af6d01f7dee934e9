# deliberate test bug, for tests/test_lib_verify.sh: a copy of verify/kcl.awk that counts the
# input's current at VDD in both states (with the input low it sits at the ground's level).
s|pin = (st == 1) ? -vdd \* ii : 0|pin = -vdd * ii|
