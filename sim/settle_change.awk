# The settled-state figure of the line bench (sim/line_bench.sh): the largest change between the
# last input cycle and the one before, of each node's highest and lowest level (a fraction of
# VDD) and of each far-end delay (a fraction of itself).
#   awk -v vdd=V -f settle_change.awk NODES LOG
# NODES: "node NAME HIGHEST LOWEST PREV_HIGHEST PREV_LOWEST" lines; LOG: ngspice's measures
# d_far_inrise, d_far_infall (last cycle) and p_far_inrise, p_far_infall (the cycle before).
# Prints the change; exits 1 (nothing printed) when a value is missing or a delay not positive.
function d(a, b) { return a > b ? a - b : b - a }
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
FNR == NR { nodes++
  if (NF != 6 || !num($3) || !num($4) || !num($5) || !num($6)) { bad = 1; next }
  x = d($3, $5) / vdd; y = d($4, $6) / vdd; if (x > w) w = x; if (y > w) w = y; next }
$2 == "=" && ($1 == "d_far_inrise" || $1 == "d_far_infall" || $1 == "p_far_inrise" || $1 == "p_far_infall") && num($3) { v[$1] = $3 }
END {
  if (bad || !nodes || !(vdd > 0)) exit 1
  for (e = 1; e <= 2; e++) { k = (e == 1) ? "inrise" : "infall"
    if (!(("d_far_" k) in v) || !(("p_far_" k) in v) || v["d_far_" k] <= 0) exit 1
    x = d(v["d_far_" k], v["p_far_" k]) / v["d_far_" k]; if (x > w) w = x }
  printf "%.6g\n", w
}
