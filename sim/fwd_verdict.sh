#!/usr/bin/env bash
# Forward bias of a cell's junctions on the line bench (sim/line_bench.sh), on given values, so
# that the limit and the peak can be tested without a simulation (tests/test_extract_sim.sh).
#   fwd_verdict.sh < VALUES
# VALUES: "vdd_V V" and one "node NAME HIGHEST LOWEST" line per node of the cell, its extremes
# over the whole settled input cycle. Any node can hold a junction of either kind: below ground
# an n+ diffusion in the p-substrate, above VDD a p+ diffusion in an NWell at VDD, is forward
# biased; so every node is judged on both sides. Prints the peak (the greatest of every node's
# HIGHEST - VDD and -LOWEST), its node and side, the greatest of each side, then
# "fwd_verdict pass" when the peak is at
# most FWD_BIAS_MAX_V (sim/limits.env), else "fwd_verdict fail"; exits 1 on fail. No node, no
# VDD, or a value that is not a number: "fwd_miss" lines and a fail.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
set -a; . "$here/limits.env"; set +a
awk -v lim="$FWD_BIAS_MAX_V" '
  function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  $1 == "vdd_V" { vdd = $2; next }
  $1 == "node" { n++
    if (NF != 4 || !num($3) || !num($4)) { print "fwd_miss node line not understood: " $0; bad++; next }
    hi[n] = $3; low[n] = $4; name[n] = $2; next }
  NF > 0 { print "fwd_miss line not understood: " $0; bad++ }
  END {
    if (!num(vdd) || vdd <= 0) { print "fwd_miss no VDD"; bad++ }
    if (n == 0) { print "fwd_miss no node"; bad++ }
    if (bad) { print "fwd_verdict fail"; exit 1 }
    for (i = 1; i <= n; i++) {
      if (i == 1 || hi[i] - vdd > up) up = hi[i] - vdd
      if (i == 1 || -low[i] > dn) dn = -low[i]
      if (i == 1 || hi[i] - vdd > peak) { peak = hi[i] - vdd; pn = name[i]; side = "above_VDD" }
      if (-low[i] > peak) { peak = -low[i]; pn = name[i]; side = "below_ground" }
    }
    printf "fwd_bias_V %.4f\nfwd_bias_node %s\nfwd_bias_side %s\nfwd_bias_limit_V %s\n", peak, pn, side, lim
    printf "fwd_below_ground_V %.4f\nfwd_above_VDD_V %.4f\n", dn, up
    if (peak > lim) { printf "fwd_miss %s is %.4f V %s, over %s V\n", pn, peak, (side == "above_VDD" ? "above VDD" : "below ground"), lim
                      print "fwd_verdict fail"; exit 1 }
    print "fwd_verdict pass"
  }'
