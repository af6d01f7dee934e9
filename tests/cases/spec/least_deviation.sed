# Deliberate test bug (tests/test_spec.sh, section 5), applied to a copy of config/spec_check.sh:
# a corner's SPEF judged on the least deviation of its resistances from the corner's factor
# instead of the greatest.
s/if (d > m) m = d}}/if (m == "" || d < m) m = d}}/
