# deliberate test bug, for tests/test_lib_verify.sh: a copy of verify/tie.sh whose leakage
# tolerance is the smaller of TOL_LEAK_REL of the simulation and TOL_TIE_LEAK_PW instead of the
# larger.
s/if (t < fl) t = fl/if (t > fl) t = fl/
