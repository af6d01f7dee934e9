# The base of the recipes that move every figure by k tolerances (10, 11): a copy of the Liberty
# file with every figure verify/check.sh held for the cell set to the value the check measured,
# so "half a tolerance" and "1.5 tolerances" are that far from the measurement whatever the
# committed file's own misfit (up to one tolerance) is.
#   awk -v cell=CELL -f measured_base.awk CHECK_OUTPUT LIB > BASE
# CHECK_OUTPUT: check.sh's lines on the committed file ("ok   NAME CELL CORNER slew S load L:
# lib X, sim Y (...)", "... pin: ...", "... when A: ...", "... mean: ..."). Every figure it held
# must be found in LIB, and every one replaced; otherwise exit 1.
function num(x) { return sprintf("%.6g", x + 0) }
function sim_of(line,    a) { match(line, /sim [-0-9.e+]+/); return substr(line, RSTART + 4, RLENGTH - 4) }
function fmt(v,    s) { s = sprintf("%.6g", v); return s == "-0" ? "0" : s }
NR == FNR {
  if ($1 != "ok" || $3 != cell) next
  if ($5 == "slew" && $7 == "load") { l = $8; sub(/:$/, "", l); T[$2, num($6), num(l)] = sim_of($0); want++ }
  else if ($5 == "pin:") { P[$2] = sim_of($0); want++ }
  else if ($2 == "leakage_power" && $5 == "when") { w = $6; sub(/:$/, "", w); LK[w] = sim_of($0); want++ }
  else if ($2 == "cell_leakage_power" && $5 == "mean:") { CL = sim_of($0); want++ }
  next
}
/^  cell \(/ { oncell = ($0 == "  cell (" cell ") {") }
oncell && /^ *(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \(/ {
  match($0, /[a-z_]+/); table = substr($0, RSTART, RLENGTH); row = 0
}
oncell && table != "" && /index_1/ { s = $0; sub(/^[^"]*"/, "", s); sub(/".*$/, "", s); split(s, I1, /, */) }
oncell && table != "" && /index_2/ { s = $0; sub(/^[^"]*"/, "", s); sub(/".*$/, "", s); split(s, I2, /, */) }
oncell && table != "" && /^ *"/ {
  row++; out = ""; line = $0; j = 0
  while (match(line, /-?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?/)) {
    v = substr(line, RSTART, RLENGTH); j++
    k = table SUBSEP num(I1[row]) SUBSEP num(I2[j])
    if (k in T) { v = fmt(T[k]); done++ }
    out = out substr(line, 1, RSTART - 1) v; line = substr(line, RSTART + RLENGTH)
  }
  $0 = out line
}
oncell && table != "" && /^ *\);/ { table = "" }
oncell && $1 ~ /^(capacitance|rise_capacitance|fall_capacitance)$/ && ($1 in P) { sub(/: .*;/, ": " fmt(P[$1]) ";"); done++ }
oncell && $1 == "cell_leakage_power" && CL != "" { sub(/: .*;/, ": " fmt(CL) ";"); done++ }
oncell && $1 == "when" { w = $3; gsub(/[";]/, "", w) }
oncell && $1 == "value" && (w in LK) { sub(/: .*;/, ": " fmt(LK[w]) ";"); done++; w = "" }
{ print }
END { if (want == 0 || done != want) { printf "measured_base: %d of %d measured figures of %s placed\n", done, want, cell > "/dev/stderr"; exit 1 } }
