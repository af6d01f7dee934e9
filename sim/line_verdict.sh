#!/usr/bin/env bash
# The line bench's judgement (sim/line_bench.sh), on given values, so that each limit can be
# tested at its edge without a simulation (tests/test_extract_sim.sh).
#   line_verdict.sh < VALUES      prints one reason a line for each miss; exits 1 on any
# VALUES: "key value" lines, as the bench measures them:
#   function buf|inv         vdd_V V
#   v_far_inhigh_V, v_far_inlow_V, v_out_inhigh_V, v_out_inlow_V   levels with the input high / low
#   d_far_inrise_s, d_far_infall_s                                   far-end delays
#   boost NODE SIGN V        one line per boosted node (SIGN "-": below ground, "+": above VDD)
#   settle_change X          the largest change of a figure between the last two input cycles
#                            (a fraction: of VDD for a level, of itself for a delay)
# Limits (sim/limits.env): the far end within SWING_TOL * VDD of each rail; each node on the
# side of VDD/2 its logic asks in both input states; delays positive; each boosted node past
# its rail by at least BOOST_MIN_V; the cycle settled (settle_change at most LINE_SETTLE_FRAC).
# A value that is missing is a miss. The forward bias of every node (boosted or not) has its
# own verdict, sim/fwd_verdict.sh.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
set -a; . "$here/limits.env"; set +a
awk -v tol="$SWING_TOL" -v lo="$BOOST_MIN_V" -v settle="$LINE_SETTLE_FRAC" '
  $1 == "boost" { nb++; bn[nb] = $2; bs[nb] = $3; bv[nb] = $4; next }
  NF >= 2 { v[$1] = $2 }
  function num(k) { return (k in v) && v[k] ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
  END {
    split("function vdd_V v_far_inhigh_V v_far_inlow_V v_out_inhigh_V v_out_inlow_V d_far_inrise_s d_far_infall_s", keys, " ")
    for (i = 1; i in keys; i++) if (keys[i] != "function" && !num(keys[i])) { print "value: no " keys[i]; bad++ }
    if (v["function"] != "buf" && v["function"] != "inv") { print "value: function is \"" v["function"] "\", not buf or inv"; bad++ }
    if (bad) exit 1
    vdd = v["vdd_V"]; up = (v["function"] == "buf")      # the level the output takes with the input high
    # logic: each node on the expected side of VDD/2 in both input states
    split("far out", nodes, " ")
    for (i = 1; i <= 2; i++) { n = nodes[i]; a = v["v_" n "_inhigh_V"]; b = v["v_" n "_inlow_V"]
      if ((a > vdd/2) != up || (b > vdd/2) != 1-up) { printf "logic: %s is %.4f V (input high), %.4f V (input low)\n", n, a, b; bad++ } }
    # full swing at the far end: within tol*VDD of each rail
    top = up ? v["v_far_inhigh_V"] : v["v_far_inlow_V"]; bot = up ? v["v_far_inlow_V"] : v["v_far_inhigh_V"]
    if (top < (1-tol)*vdd) { printf "swing: far end high %.4f V < %.4f V\n", top, (1-tol)*vdd; bad++ }
    if (bot > tol*vdd)     { printf "swing: far end low %.4f V > %.4f V\n", bot, tol*vdd; bad++ }
    d1 = v["d_far_inrise_s"]; d2 = v["d_far_infall_s"]
    if (d1 <= 0 || d2 <= 0) { printf "delay: not positive (%g, %g)\n", d1, d2; bad++ }
    if (!num("settle_change")) { print "settle: no figure of the last two cycles (a delay or level missing)"; bad++ }
    else if (v["settle_change"] > settle) { printf "settle: figures still move by %.4g between the last two cycles > %s\n", v["settle_change"], settle; bad++ }
    # boosted nodes: how far each passes its rail
    for (i = 1; i <= nb; i++) {
      x = bv[i]
      if (bs[i] != "-" && bs[i] != "+" || x !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { printf "boost: %s has no value or side (%s %s)\n", bn[i], bs[i], x; bad++; continue }
      past = (bs[i] == "-") ? -x : x - vdd
      if (past < lo) { printf "boost: %s reaches %.4f V, %.4f V past its rail < %.3f V\n", bn[i], x, past, lo; bad++ }
    }
    exit bad > 0
  }'
