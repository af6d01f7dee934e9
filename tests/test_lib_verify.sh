#!/usr/bin/env bash
# Every Liberty entry type of every driver, at every corner, held against an
# independent simulation (verify/: its own bench and methods, tolerances in verify/verify.env):
# cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power, the input
# capacitances (rise, fall and `capacitance`), leakage per input state, cell_leakage_power and
# the timing sense.
#   1. make verify-measure: each driver at each corner (one ngspice run each, two at once).
#   2. The committed views/lib file of each corner passes verify/check.sh for every driver.
#   3. Each recipe of tests/cases/lib_damage, applied to a copy of that file for one driver,
#      fails, and every miss names one of the entry types the recipe damages (each of them at
#      least once); the recipe that moves every figure by half its tolerance passes, by 1.5
#      tolerances fails for every entry type (both from the measured values, put in a copy
#      by tests/cases/lib_damage/measured_base.awk: the committed file's own misfit, up to a
#      tolerance, would otherwise decide). Recipe 09 (rise/fall capacitance swapped) is a
#      damage only where the file's two values differ by more than both tolerances; where they
#      differ by less than half a tolerance the swapped file must pass.
#   3b. The leakage floor TOL_LEAK_PW at its edges, wherever it (not the 1 %) is the tolerance.
#   3c. The KCL judgement of the leakage operating points (verify/kcl.awk) at its edges.
#   4. Tie cells: their function and leakage against verify/tie.sh, with damaged copies.
set -u
. "$(dirname "$0")/lib.sh"
out="$root/build/verify/test"; rm -rf "$out"; mkdir -p "$out"
cases="$root/tests/cases/lib_damage"
py="$root/.venv/bin/python"
mk verify-measure || miss "make verify-measure"
drivers="$(mk print-TIMED)"; corners="$(mk print-CORNERS)"
# The committed files are checked as `make verify` does (check.sh reads the file itself); the
# damaged copies, "cell corner file result" in $jobs, through one lib_entries.py --batch run.
jobs="$out/jobs"; : > "$jobs"
for corner in $corners; do
  . "$root/config/corners.sh"; corner "$corner" || { miss "corner $corner"; continue; }
  lib="$root/views/lib/$c_lib"
  for cell in $drivers; do
    res="$out/$corner-$cell-committed.txt"
    bash "$root/verify/check.sh" "$cell" "$corner" "$root/build/verify/meas/$corner/$cell.meas" "$lib" > "$res"
    echo $? > "$res.rc"
    # the base of the recipes that move every figure by k tolerances: the measured values
    base="$out/$corner-$cell-measured.lib"
    awk -v cell="$cell" -f "$cases/measured_base.awk" "$res" "$lib" > "$base" || miss "$corner $cell: no measured base"
    for recipe in "$cases"/[0-9]*.awk; do
      name="$(basename "$recipe" .awk)"; copy="$out/$corner-$cell-$name.lib"
      from="$lib"; grep -q '^BEGIN { k = ' "$recipe" && from="$base"
      awk -v cell="$cell" -v vdd="$c_vdd" -v env="$root/verify/verify.env" -f "$root/verify/tol.awk" \
          -f "$cases/common.awk" -f "$recipe" "$from" "$from" > "$copy" || { miss "$corner $cell $name: recipe failed"; continue; }
      echo "$cell $corner $copy $out/$corner-$cell-$name.txt" >> "$jobs"
    done
  done
done
# 3b. The leakage floor (TOL_LEAK_PW): wherever both states and cell_leakage_power measure under
#     TOL_LEAK_PW / TOL_LEAK_REL, so that the floor and not the relative term is each one's
#     tolerance, the three moved together (their difference kept) from the measured base by
#     1.04 floors up and down must fail on leakage_power and cell_leakage_power, by 0.96 floors
#     must pass. No such cell at any corner is a miss: the floor would be untested.
floors="$out/floor_cases"; : > "$floors"
for corner in $corners; do
  for cell in $drivers; do
    base="$out/$corner-$cell-measured.lib"; [ -s "$base" ] || continue
    # the three measured figures (sim) of the committed file's check, each under the floor's reach
    awk -v cell="$cell" -v env="$root/verify/verify.env" -f "$root/verify/tol.awk" -f /dev/stdin "$out/$corner-$cell-committed.txt" <<'AWK' || continue
BEGIN { tol_init(env) }
$1 == "ok" && $3 == cell && (($2 == "leakage_power" && $5 == "when") || ($2 == "cell_leakage_power" && $5 == "mean:")) {
  match($0, /sim [-0-9.e+]+/); v = substr($0, RSTART + 4, RLENGTH - 4) + 0; n++
  if (TOL["TOL_LEAK_REL"] * (v < 0 ? -v : v) < TOL["TOL_LEAK_PW"]) f++ }
END { exit !(n == 3 && f == 3) }
AWK
    for c in "up_past 1.04 fail" "down_past -1.04 fail" "up_inside 0.96 pass" "down_inside -0.96 pass"; do
      set -- $c; copy="$out/$corner-$cell-floor_$1.lib"
      awk -v cell="$cell" -v k="$2" -v env="$root/verify/verify.env" -f "$root/verify/tol.awk" -f /dev/stdin "$base" > "$copy" <<'AWK'
function fmt(v,    s) { s = sprintf("%.6g", v); return s == "-0" ? "0" : s }
BEGIN { tol_init(env); d = k * TOL["TOL_LEAK_PW"] }
/^  cell \(/ { oncell = ($0 == "  cell (" cell ") {") }
oncell && /^ *leakage_power \(/ { inleak = 1 }
oncell && $1 == "cell_leakage_power" { sub(/: .*;/, ": " fmt($3 + d) ";"); m++ }
oncell && inleak && $1 == "value" { sub(/: .*;/, ": " fmt($3 + d) ";"); inleak = 0; m++ }
{ print }
END { exit (m != 3) }
AWK
      [ $? -eq 0 ] || { miss "$corner $cell floor_$1: three leakage figures not found"; continue; }
      echo "$cell $corner $copy $out/$corner-$cell-floor_$1.txt" >> "$jobs"
      echo "$corner $cell floor_$1 $3" >> "$floors"
    done
  done
done
[ -s "$floors" ] || miss "no cell at any corner whose leakage the floor TOL_LEAK_PW decides: the floor is not tested"
# one Python start reads every copy, then each check is awk alone
awk '{print $3, $1, $4 ".entries"}' "$jobs" | "$py" "$root/verify/lib_entries.py" --batch || miss "lib_entries.py --batch"
while read -r cell corner file res; do
  bash "$root/verify/check.sh" --entries "$res.entries" "$cell" "$corner" "$root/build/verify/meas/$corner/$cell.meas" "$file" > "$res"
  echo $? > "$res.rc"
done < "$jobs"
for corner in $corners; do
  . "$root/config/corners.sh"; corner "$corner" || continue
  lib="$root/views/lib/$c_lib"
  for cell in $drivers; do
    # 2. the committed file
    res="$out/$corner-$cell-committed.txt"
    if [ "$(cat "$res.rc" 2>/dev/null)" = 0 ]; then
      echo "ok: $c_lib $cell: $(tail -n 1 "$res")"
      grep '^note' "$res"
    else
      miss "$c_lib $cell fails the check:"; grep -E '^(MISS|check)' "$res"
    fi
    # 3. the damaged copies
    for recipe in "$cases"/[0-9]*.awk; do
      name="$(basename "$recipe" .awk)"; tag="$corner $cell $name"
      expect="$(sed -n 's/^# expect: //p' "$recipe")"
      copy="$out/$corner-$cell-$name.lib"; res="$out/$corner-$cell-$name.txt"
      [ -f "$res.rc" ] || { miss "$tag: not checked"; continue; }
      rc="$(cat "$res.rc")"
      cmp -s "$lib" "$copy" && { miss "$tag: the recipe changed nothing in $c_lib"; continue; }
      # if-distinct: a damage only where rise and fall capacitance differ by more than both their
      # tolerances (TOL_CAP_REL), harmless under a quarter of that (the check must pass), and
      # between the test cannot tell and says so; if-digits: only where they differ past the
      # digits the file holds capacitance to (TOL_CAP_DIGITS), harmless otherwise.
      mode="${expect%% *}"
      if [ "$mode" = if-distinct ] || [ "$mode" = if-digits ]; then
        expect="${expect#$mode }"
        set -- $(awk '$2=="rise_capacitance" && $6=="lib" {r=$7} $2=="fall_capacitance" && $6=="lib" {f=$7} END {sub(/,$/, "", r); sub(/,$/, "", f); print r, f}' "$out/$corner-$cell-committed.txt")
        [ $# -eq 2 ] || { miss "$tag: the committed file's check measured no input capacitances"; continue; }
        kind="$(awk -v r="${1:-0}" -v f="${2:-0}" -v mode="$mode" -v env="$root/verify/verify.env" -f "$root/verify/tol.awk" -f /dev/stdin <<'AWK'
BEGIN { tol_init(env); d = r - f; d = d < 0 ? -d : d; m = (r > f ? r : f)
        t = (mode == "if-digits") ? TOL["TOL_CAP_DIGITS"] * m : tol("rise_capacitance", r, 0, 1) + tol("fall_capacitance", f, 0, 1)
        # if-digits compares the file's own printed values: no measurement between, no margin
        printf "%s %.3g", (d > t) ? "damage" : (mode == "if-digits" || d < t / 4) ? "harmless" : "between", 100 * d / m }
AWK
)"
        echo "   $tag: rise_capacitance $1, fall_capacitance $2 differ by ${kind#* } %: the damage is ${kind%% *}"
        case "$kind" in
          harmless*) expect=pass ;;
          between*) miss "$tag: rise and fall capacitance differ by ${kind#* } %, neither a harmless nor a certainly caught damage: see verify/verify.env TOL_CAP_REL, TOL_CAP_DIGITS"; continue ;;
        esac
      fi
      if [ "$expect" = pass ]; then
        if [ $rc -eq 0 ]; then echo "ok: $tag passes: $(tail -n 1 "$res")"
        else miss "$tag: should pass, fails:"; grep '^MISS' "$res"; fi
        continue
      fi
      [ $rc -ne 0 ] || { miss "$tag: the damaged file passed the check"; continue; }
      # every miss names an entry type the recipe damages, and each of those is named
      named="$(awk '$1=="MISS" {print $2}' "$res" | sort -u | xargs)"
      stray="$(for t in $named; do case " $expect " in *" $t "*) ;; *) printf '%s ' "$t" ;; esac; done)"
      absent="$(for t in $expect; do case " $named " in *" $t "*) ;; *) printf '%s ' "$t" ;; esac; done)"
      if [ -n "$stray" ]; then miss "$tag: misses name entry types not damaged: $stray"; grep '^MISS' "$res" | head -5
      elif [ -n "$absent" ]; then miss "$tag: no miss names $absent"
      else echo "ok: $tag caught, naming $named ($(grep -c '^MISS' "$res") misses), e.g.: $(grep -m1 '^MISS' "$res")"; fi
    done
  done
done
# 3b. the leakage floor's edges
while read -r corner cell name expect; do
  tag="$corner $cell $name"; res="$out/$corner-$cell-$name.txt"
  [ -f "$res.rc" ] || { miss "$tag: not checked"; continue; }
  rc="$(cat "$res.rc")"; named="$(awk '$1=="MISS" {print $2}' "$res" | sort -u | xargs)"
  if [ "$expect" = pass ]; then
    [ "$rc" = 0 ] && echo "ok: $tag passes: $(tail -n 1 "$res")" || { miss "$tag: should pass, fails:"; grep '^MISS' "$res"; }
  elif [ "$rc" != 0 ] && [ "$named" = "cell_leakage_power leakage_power" ] && [ "$(grep -c '^MISS' "$res")" = 3 ]; then
    echo "ok: $tag caught, naming $named, e.g.: $(grep -m1 '^MISS' "$res")"
  else miss "$tag: should fail on both states and cell_leakage_power, rc $rc, misses: $(grep '^MISS' "$res" | head -3)"; fi
done < "$floors"

# 3c. The KCL judgement of the leakage operating points (verify/kcl.awk, fed lines here): the
#    supply's current must equal the return through the ground lead and the input within 0.5 %
#    of it or VERIFY_IFLOOR_DC. A residual 1.04 times the allowance fails, 0.96 times passes,
#    where the floor rules (a 1 fA supply current) and where the 0.5 % does (457 pA, conv_16's
#    at typ), either sign, in both input states (the input's lead taken from the solution where
#    it sits at 0 V: the other solution's input current, far off, must not count); a state with
#    one solution of the two fails.
load_env "$root/verify/verify.env"
kcl_case() {  # NAME EXPECT STATE SUPPLY_A K (the residual, in allowances)
  local name="$1" expect="$2" st="$3" is="$4" k="$5" got lines
  lines="$(awk -v st="$st" -v is="$is" -v k="$k" -v fl="$VERIFY_IFLOOR_DC" 'BEGIN {
    a = (is < 0) ? -is : is; r = k * (5e-3 * a + fl); ii = 2e-16; ig = -is - ii + r
    # ground and input from the solution where each sits at 0 V; the other solution far off
    if (st == 0) { printf "leakop 0 vss 5e-9 %.17g %.17g\nleakop 0 vdd %.17g 7e-9 9e-9\n", ig, ii, is }
    else         { printf "leakop 1 vss 5e-9 %.17g 3e-9\nleakop 1 vdd %.17g 7e-9 %.17g\n", ig, is, ii } }')"
  [ "$name" = one_solution ] && lines="$(head -n 1 <<< "$lines")"
  got="$(awk -v st="$st" -v vdd=0.6 -v fl="$VERIFY_IFLOOR_DC" -f "$root/verify/kcl.awk" <<< "$lines")"
  case "$got" in "leak $st "*) r=pass ;; "unsettled leak $st"*) r=fail ;; *) r="no verdict" ;; esac
  if [ "$r" = "$expect" ]; then echo "ok: KCL $name: $r ($got)"; else miss "KCL $name should $expect, did $r: $got"; fi
}
for st in 0 1; do
  kcl_case "floor_past_$st" fail $st -1e-15 1.04
  kcl_case "floor_past_negative_$st" fail $st -1e-15 -1.04
  kcl_case "floor_inside_$st" pass $st -1e-15 0.96
  kcl_case "floor_inside_negative_$st" pass $st -1e-15 -0.96
  kcl_case "relative_past_$st" fail $st -4.57e-10 1.04
  kcl_case "relative_inside_$st" pass $st -4.57e-10 0.96
done
kcl_case one_solution fail 0 -1e-15 0

# 4. Tie cells (verify/tie.sh: a DC sweep of the supply, the leakage from the ground lead): the
#    committed entries pass; the function turned to the other constant fails on function, the
#    leakage doubled on cell_leakage_power, the leakage moved by half its tolerance passes.
for corner in $corners; do
  . "$root/config/corners.sh"; corner "$corner" || continue
  lib="$root/views/lib/$c_lib"
  for cell in $(mk print-TIES); do
    tag="$corner $cell"
    if bash "$root/verify/tie.sh" "$cell" "$corner" "$lib" > "$out/$corner-$cell-tie.txt"; then
      echo "ok: $c_lib $cell: $(tr '\n' ';' < "$out/$corner-$cell-tie.txt")"
    else miss "$c_lib $cell fails the check: $(grep MISS "$out/$corner-$cell-tie.txt")"; continue; fi
    sim=$(awk '$2 == "cell_leakage_power" {for (i = 1; i <= NF; i++) if ($i == "sim") {print $(i+1); exit}}' "$out/$corner-$cell-tie.txt")
    tol=$(awk '$2 == "cell_leakage_power" {for (i = 1; i <= NF; i++) if ($i == "tol") {v = $(i+1); sub(/\)/, "", v); print v; exit}}' "$out/$corner-$cell-tie.txt")
    body() { awk -v c="  cell ($cell) {" -v k="$1" -v v="$2" '$0 == c {on = 1} on && /^  }$/ {on = 0}
      on && k == "function" && $1 == "function" {$0 = "      function : \"" v "\";"}
      on && k == "leak" && $1 == "cell_leakage_power" {$0 = "    cell_leakage_power : " v ";"} {print}' "$lib"; }
    lk=$(awk -v c="  cell ($cell) {" '$0 == c {on = 1} on && $1 == "cell_leakage_power" {v = $3; sub(/;/, "", v); print v; exit}' "$lib")
    fn=$(awk -v c="  cell ($cell) {" '$0 == c {on = 1} on && $1 == "function" {v = $3; gsub(/[";]/, "", v); print v; exit}' "$lib")
    for c in "function_flipped function $([ "$fn" = 1 ] && echo 0 || echo 1) fail function" \
             "leakage_doubled leak $(awk -v v="$lk" 'BEGIN {printf "%.6g", 2 * v}') fail cell_leakage_power" \
             "leakage_half_tol leak $(awk -v v="$sim" -v t="$tol" 'BEGIN {printf "%.6g", v + t / 2}') pass -" \
             "leakage_1.5_tol leak $(awk -v v="$sim" -v t="$tol" 'BEGIN {printf "%.6g", v + 1.5 * t}') fail cell_leakage_power"; do
      set -- $c
      body "$2" "$3" > "$out/$corner-$cell-$1.lib"
      if bash "$root/verify/tie.sh" "$cell" "$corner" "$out/$corner-$cell-$1.lib" > "$out/$corner-$cell-$1.txt"; then got=pass; else got=fail; fi
      if [ "$got" != "$4" ]; then miss "$tag $1 should $4, did $got: $(tr '\n' ' ' < "$out/$corner-$cell-$1.txt")"
      elif [ "$got" = fail ] && ! grep -q "^MISS $5 " "$out/$corner-$cell-$1.txt"; then miss "$tag $1 failed, not on $5: $(grep MISS "$out/$corner-$cell-$1.txt")"
      else echo "ok: $tag $1: $got $(grep -m1 MISS "$out/$corner-$cell-$1.txt")"; fi
    done
  done
done
finish
