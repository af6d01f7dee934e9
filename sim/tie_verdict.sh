#!/usr/bin/env bash
# The tie bench's judgement (sim/tie_bench.sh) on given values, so each limit can be tested at
# its edge without a simulation (tests/test_extract_sim.sh).
#   tie_verdict.sh < VALUES     prints one reason a line for each miss; exits 1 on any
# VALUES: "key value" lines: logic hi|lo, vdd_V, v_out_V (unloaded), v_out_loaded_V (with
# TIE_LOAD_NA drawn toward the opposite rail). Limits (sim/limits.env): both levels within
# TIE_TOL * VDD of the tie's rail. A missing value is a miss.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
set -a; . "$here/limits.env"; set +a
awk -v tol="$TIE_TOL" '
  NF >= 2 { v[$1] = $2 }
  function num(k) { return (k in v) && v[k] ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
  END {
    if (v["logic"] != "hi" && v["logic"] != "lo") { print "value: logic is \"" v["logic"] "\", not hi or lo"; exit 1 }
    split("vdd_V v_out_V v_out_loaded_V", keys, " ")
    for (i = 1; i in keys; i++) if (!num(keys[i])) { print "value: no " keys[i]; bad++ }
    if (bad) exit 1
    vdd = v["vdd_V"]; rail = (v["logic"] == "hi") ? vdd : 0
    split("v_out_V v_out_loaded_V", lv, " ")
    for (i = 1; i <= 2; i++) {
      d = v[lv[i]] - rail; if (d < 0) d = -d
      if (d > tol * vdd) { printf "level: %s %.5f V is %.5f V from its rail %g V (> %.5f V)\n", lv[i], v[lv[i]], d, rail, tol * vdd; bad++ }
    }
    exit bad > 0
  }'
