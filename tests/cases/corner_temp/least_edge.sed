# Deliberate test bug (tests/test_corner_temp.sh, section 1), applied to a copy of slowest_ok:
# each bench's worst delay taken as the smaller of its rise and fall instead of the larger.
s/if (\$2+0 > m) m=\$2+0/if (m == "" || $2+0 < m) m=$2+0/
