# Deliberate test bug: a patch for a COPY of sim/settle_change.awk, made by tests/test_extract_sim.sh.
# It keeps the least change instead of the greatest; the settled-state cases (the greatest change
# first and last) must catch it.
s/if (x > w) w = x/if (w == "" || x < w) w = x/g
s/if (y > w) w = y/if (y < w) w = y/g
