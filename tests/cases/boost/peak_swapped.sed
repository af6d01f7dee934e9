# Deliberate test bug (tests/test_boost.sh, section 4), applied to a copy of sim/hold_bench.sh:
# the peak of a "-" node taken as its highest level over the hold and that of a "+" node as
# its lowest, instead of the lowest and the highest.
s/f=MIN; else from=\$t_f; to=\$t_end; f=MAX;/f=MAX; else from=$t_f; to=$t_end; f=MIN;/
