#!/usr/bin/env bash
# Hold one driver's entries in a Liberty file against the values verify/measure.sh measured:
#   check.sh [--entries DUMP] <cell> <corner> <cell.meas> <lib>
# (--entries: the cell's entries already dumped from <lib> by lib_entries.py --batch.)
# One line per figure, "ok  " or "MISS", then the Liberty entry type (cell_rise, rise_power,
# capacitance, leakage_power, timing_sense ...), so a failure names what is wrong; "note" lines
# say which rise/fall (or state) pairs the measured points can tell apart. Exit 1 on any miss.
# Tolerances and their reasons: verify/verify.env (TOL_*). Every measured point must be an index
# point of the file's tables (no interpolation); a missing entry is a miss.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
load_env "$here/verify.env"
dump=""
[ "${1:-}" = --entries ] && { dump="$2"; shift 2; }
cell="$1"; corner="$2"; meas="$3"; lib="$4"
. "$here/../config/corners.sh"
corner "$corner" || exit 2
[ -s "$meas" ] || { echo "MISS measurement: no file $meas"; exit 1; }
if [ -n "$dump" ]; then
  entries="$(cat "$dump")"
  case "$entries" in error*|"") echo "MISS liberty: $lib could not be read for $cell: $entries"; exit 1 ;; esac
else
  entries="$("$FLBOOST_ROOT/.venv/bin/python" "$here/lib_entries.py" "$lib" "$cell" 2>&1)" || {
    echo "MISS liberty: $lib could not be read for $cell: $entries"; exit 1; }
fi
awk -v cell="$cell" -v corner="$corner" -v lib="$(basename "$lib")" -v vdd="$c_vdd" -v temp="$c_temp" -v npts="$(wc -w <<< "$VERIFY_POINTS")" \
    -v env="$here/verify.env" -f "$here/tol.awk" -f <(cat <<'AWK'
  function abs(x) { return x < 0 ? -x : x }
  function max(a, b) { return a > b ? a : b }
  # an index value of the file and a measured one are the same point to 1e-4 relative
  function same(a, b) { return abs(a - b) <= 1e-4 * max(abs(a), abs(b)) }
  function judge(name, what, lv, sv, t,    d) {
    d = abs(lv - sv); n++
    if (d > t) bad++
    printf "%s %s %s %s %s: lib %.6g, sim %.6g (|d| %.3g, tol %.3g)\n", (d <= t) ? "ok  " : "MISS", name, cell, corner, what, lv, sv, d, t
  }
  BEGIN { tol_init(env); t_cd = TOL["TOL_CAP_DIGITS"]; t_ldr = TOL["TOL_LEAK_DIFF_REL"]; t_ldm = TOL["TOL_LEAK_DIFF_MIN"] }
  FNR == 1 { file++ }
  file == 1 && /^[a-z]/ {
    if ($1 ~ /^(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)$/) { L[$1, ++nl[$1]] = $2 " " $3 " " $4; next }
    if ($1 == "leakage_power") { LK[$2] = $3; nlk++; next }
    LV[$1] = $2; next
  }
  file == 2 && /^[a-z]/ {
    if ($1 ~ /^(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)$/) {
      np++; M[np] = $0; per[$1]++
      S[$1, $2, $3] = $4; if (!(($2 " " $3) in PT)) { PT[$2 " " $3] = 1; pts[++npt] = $2 " " $3 }
      next
    }
    if ($1 == "leakage_power") { MK[$2] = $3; next }
    MV[$1] = $2; next
  }
  END {
    # the measurement is whole: every table type at every point of VERIFY_POINTS (a .meas with a
    # line lost would otherwise just be judged on fewer points)
    split("cell_rise cell_fall rise_transition fall_transition rise_power fall_power", types, " ")
    for (i = 1; i <= 6; i++) if (per[types[i]] + 0 != npts) {
      printf "MISS measurement %s %s: %d points of %s, VERIFY_POINTS has %d\n", cell, corner, per[types[i]], types[i], npts; bad++ }
    # the file must be of the corner measured
    if (!("nom_voltage" in LV) || abs(LV["nom_voltage"] - vdd) > 1e-6 || abs(LV["nom_temperature"] - temp) > 1e-6) {
      printf "MISS corner %s %s: %s is at %s V %s C, the corner at %s V %s C\n", cell, corner, lib, LV["nom_voltage"], LV["nom_temperature"], vdd, temp
      bad++
    }
    # timing sense: the measured response against the file
    n++
    if (LV["timing_sense"] != MV["timing_sense"]) { bad++; printf "MISS timing_sense %s %s: lib %s, cell responds %s\n", cell, corner, (LV["timing_sense"] == "") ? "(none)" : LV["timing_sense"], MV["timing_sense"] }
    else printf "ok   timing_sense %s %s: %s\n", cell, corner, LV["timing_sense"]
    # tables: every measured point against the entry of the same name at the same index point
    for (k = 1; k <= np; k++) {
      split(M[k], w, " "); name = w[1]; found = 0
      for (q = 1; q <= nl[name]; q++) {
        split(L[name, q], x, " ")
        if (same(x[1], w[2]) && same(x[2], w[3])) { found = 1; judge(name, "slew " w[2] " load " w[3], x[3], w[4], tol(name, w[4], w[3], vdd)); break }
      }
      if (!found) { bad++; n++; printf "MISS %s %s %s: no index point slew %s load %s in %s\n", name, cell, corner, w[2], w[3], lib }
    }
    # input capacitance: each edge, and the value published for both
    for (q = 1; q <= 3; q++) {
      name = (q == 1) ? "rise_capacitance" : (q == 2) ? "fall_capacitance" : "capacitance"
      if (!(name in LV)) { bad++; n++; printf "MISS %s %s %s: not in %s\n", name, cell, corner, lib; continue }
      judge(name, "pin", LV[name], MV[name], tol(name, MV[name], 0, vdd))
    }
    # `capacitance` is published as the larger of the two edges (a smaller one under-loads the
    # net on the other edge); the two differ by far less than any simulation resolves, so this
    # is held to the digits the file carries.
    if (("capacitance" in LV) && ("rise_capacitance" in LV) && ("fall_capacitance" in LV)) {
      cm = max(LV["rise_capacitance"], LV["fall_capacitance"]); n++
      if (abs(LV["capacitance"] - cm) > t_cd * cm) { bad++; printf "MISS capacitance %s %s: %.6g is not max(rise_capacitance, fall_capacitance) = %.6g\n", cell, corner, LV["capacitance"], cm }
      else printf "ok   capacitance %s %s: = max(rise_capacitance, fall_capacitance)\n", cell, corner
    }
    # leakage per input state (when as measured: !A, A), their mean, and their difference
    nst = 0
    for (wh in MK) {
      nst++; st[nst] = wh
      if (!(wh in LK)) { bad++; n++; printf "MISS leakage_power %s %s: no state when \"%s\" in %s\n", cell, corner, wh, lib; continue }
      judge("leakage_power", "when " wh, LK[wh], MK[wh], tol("leakage_power", MK[wh], 0, vdd))
    }
    if (nlk != nst) { bad++; n++; printf "MISS leakage_power %s %s: %d states in %s, %d measured\n", cell, corner, nlk, lib, nst }
    if (!("cell_leakage_power" in LV)) { bad++; n++; printf "MISS cell_leakage_power %s %s: not in %s\n", cell, corner, lib }
    else judge("cell_leakage_power", "mean", LV["cell_leakage_power"], MV["cell_leakage_power"], tol("cell_leakage_power", MV["cell_leakage_power"], 0, vdd))
    # the state difference, wherever it stands out of the per-state tolerance: sign and size
    if (nst == 2 && (st[1] in LK) && (st[2] in LK)) {
      a = (st[1] ~ /^!/) ? st[1] : st[2]; b = (a == st[1]) ? st[2] : st[1]
      ds = MK[a] - MK[b]; dl = LK[a] - LK[b]; mean = (MK[a] + MK[b]) / 2
      if (abs(ds) > t_ldm * mean) judge("leakage_power", "state difference " a " - " b, dl, ds, t_ldr * abs(ds))
      else printf "note leakage_power %s %s: states differ by %.2g %% only: a swap is not told apart\n", cell, corner, 100 * abs(ds) / mean
    }
    # which rise/fall pairs the measured points tell apart: a swap of the two is caught where
    # they differ by more than both tolerances (each file value may sit a tolerance off)
    split("cell_rise cell_fall rise_transition fall_transition rise_power fall_power", pr, " ")
    for (q = 1; q <= 6; q += 2) {
      c1 = 0
      for (k = 1; k <= npt; k++) {
        split(pts[k], x, " "); u = S[pr[q], x[1], x[2]]; v = S[pr[q + 1], x[1], x[2]]
        if (abs(u - v) > tol(pr[q], u, x[2], vdd) + tol(pr[q + 1], v, x[2], vdd)) c1++
      }
      printf "note %s/%s %s %s: a swap is caught at %d of %d points\n", pr[q], pr[q + 1], cell, corner, c1, npt
    }
    u = MV["rise_capacitance"]; v = MV["fall_capacitance"]
    printf "note rise_capacitance/fall_capacitance %s %s: differ by %.2g %%, a swap is %s\n", cell, corner, 100 * abs(u - v) / max(u, v), \
      (abs(u - v) > tol("capacitance", u, 0, vdd) + tol("capacitance", v, 0, vdd)) ? "caught" : "not told apart (equal by the Liberty convention: a full edge between settled states)"
    printf "check %s %s %s: %d figures, %d misses\n", cell, corner, lib, n, bad
    exit (bad > 0)
  }
AWK
) <(echo "$entries") "$meas"
