# deliberate test bug, for tests/test_resim.sh: a copy of char/resim.sh whose tolerance is the
# smaller of 5 % of the simulation and 2 ps instead of the larger.
s/tol = 0.05\*sv; if (tol < 0.002) tol = 0.002/tol = 0.05*sv; if (tol > 0.002) tol = 0.002/
