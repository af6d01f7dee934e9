#!/usr/bin/env bash
# The delay tables of every driver in the committed Liberty files, re-simulated point
# by point in ngspice with char/resim_bench.sp.in (not the characterisation bench), lie within
# 5 % or 2 ps of the direct result (make resim, both corners).
# Then, against the simulation make resim kept (char/resim.sh, RESIM_SIM: nothing simulated
# again), copies of the typical file with one value moved must be judged at the tolerance's
# edge, per driver: a cell_rise value 5.2 % over / under the simulation fails, 4.8 % passes;
# where the simulation is 20 ps (a cell_fall point of a copy of it), 2 ps rules: 2.1 ps off
# fails, 1.9 ps passes. As CI's damage, one cell_fall value halved must be caught. (Only for a
# driver whose committed tables pass against that simulation.) Then one figure among many with
# the rest exact (below).
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/config/kit.sh"
out="$root/build/tests/resim"; rm -rf "$out"; mkdir -p "$out"
fail=0
make -C "$root" -j"$(nproc)" resim || { echo "FAIL: make resim"; fail=1; }
lib="$root/views/lib/$(bash "$root/config/corners.sh" lib typ)"
. "$root/tests/lib_edit.sh"   # set_value
. "$root/tests/lib.sh"        # par_each
# judge NAME EXPECT LIB DRIVER SIM: char/resim.sh on LIB against the kept simulation SIM (a
# failure must miss on exactly one value: each case moves one)
judge() {
  local got
  if RESIM_SIM="$5" bash "$root/char/resim.sh" "$4" "$3" typ > "$out/$1.txt" 2>&1; then got=pass; else got=fail; fi
  if [ "$got" != "$2" ]; then echo "FAIL: $1 should $2, did $got:"; grep -v '^ok' "$out/$1.txt" | head -5; fail=1
  elif [ "$got" = fail ] && [ "$(grep -c '^MISS' "$out/$1.txt")" != 1 ]; then
    echo "FAIL: $1 should miss on the one value moved:"; grep '^MISS' "$out/$1.txt" | head -5; fail=1
  else echo "ok: $1: $got $(grep -m1 '^MISS' "$out/$1.txt")"; fi
}
# driver_cases DRIVER: the edge cases of one driver, its files named after it; the drivers side
# by side (tests/lib.sh par_each: each driver's lines whole, in table order), a case that went
# wrong a miss of its driver.
driver_cases() {
  local driver="$1" fail=0 sim v s edge name k expect
  sim="$root/build/resim/typ/$driver.sim.txt"
  [ -s "$sim" ] || { echo "FAIL: make resim kept no simulation of $driver ($sim)"; misses=1; return; }
  # the edge cases say something only where the committed tables pass
  if ! RESIM_SIM="$sim" bash "$root/char/resim.sh" "$driver" "$lib" typ > "$out/${driver}_committed.txt" 2>&1; then
    echo "FAIL: edge cases of $driver skipped: its committed tables miss the simulation ($(grep -m1 MISS "$out/${driver}_committed.txt"))"
    misses=1; return
  fi
  # CI's damage: the 4th value of the 4th row of cell_fall halved (a mid-table point).
  v=$(awk '$1=="f" && $2==3 && $3==3 {printf "%.6g", $4*1e9 / 2}' "$sim")
  set_value "$lib" "$driver" cell_fall 3 3 "$v" > "$out/${driver}_halved.lib"
  judge "${driver}_cell_fall_halved" fail "$out/${driver}_halved.lib" "$driver" "$sim"
  # 5 %: cell_rise at (3, 3), where 5 % of the simulation is far over 2 ps.
  s=$(awk '$1=="r" && $2==3 && $3==3 {print $4*1e9}' "$sim")
  for edge in "up_past 1.052 fail" "up_inside 1.048 pass" "down_past 0.948 fail" "down_inside 0.952 pass"; do
    read -r name k expect <<<"$edge"
    set_value "$lib" "$driver" cell_rise 3 3 "$(awk -v s="$s" -v k="$k" 'BEGIN {printf "%.6g", s*k}')" > "$out/${driver}_rel_$name.lib"
    judge "${driver}_5pct_$name" "$expect" "$out/${driver}_rel_$name.lib" "$driver" "$sim"
  done
  # 2 ps: a copy of the simulation whose cell_fall at (0, 0) is 20 ps (5 % of it would be 1 ps).
  awk '$1=="f" && $2==0 && $3==0 {$4="2e-11"} {print}' "$sim" > "$out/${driver}_sim_20ps.txt"
  for edge in "up_past 0.0221 fail" "up_inside 0.0219 pass" "down_past 0.0179 fail" "down_inside 0.0181 pass"; do
    read -r name v expect <<<"$edge"
    set_value "$lib" "$driver" cell_fall 0 0 "$v" > "$out/${driver}_abs_$name.lib"
    judge "${driver}_2ps_$name" "$expect" "$out/${driver}_abs_$name.lib" "$driver" "$out/${driver}_sim_20ps.txt"
  done
  misses=$fail
}
par_each driver_cases $(awk '!/^#/ && ($2=="driver" || $2=="logic") {print $1}' "$root/cells/CELLS")
[ "$misses" -eq 0 ] || fail=1
# One figure among many, the rest exact, in the middle driver: against a copy of its kept
# simulation holding the typical file's own delays (header kept: the same cell, bench and index
# points), the committed file passes with no miss; one value moved fails or passes at the
# tolerance's edge. 5 % term: cell_fall at the last row, first column, 5.2 % over / under
# fails, 4.8 % passes. 2 ps term: cell_rise at (0, 6) set to 20 ps in that copy, 2.1 ps over /
# under fails, 1.9 ps passes. A copy of resim.sh whose tolerance is the smaller of the two terms
# instead of the larger (tests/cases/lib/resim_tol_min.sed, a deliberate test bug) must fail
# the cases inside.
mid=$(awk '!/^#/ && ($2=="driver" || $2=="logic") {c[++n]=$1} END {print c[int((n+1)/2)]}' "$root/cells/CELLS")
sim="$root/build/resim/typ/$mid.sim.txt"
if [ -s "$sim" ] && "$root/.venv/bin/python" "$root/char/lib_table.py" "$lib" "$mid" > "$out/mid_lib.txt"; then
  awk 'NR==FNR {if (FNR>1) {r[$1" "$2]=$5; f[$1" "$2]=$6}; next}
       $1=="r" || $1=="f" {$4=sprintf("%.9g", (($1=="r") ? r[$2" "$3] : f[$2" "$3]) * 1e-9)} {print}' "$out/mid_lib.txt" "$sim" > "$out/sim_exact.txt"
  awk '$1=="r" && $2==0 && $3==6 {$4="2e-11"} {print}' "$out/sim_exact.txt" > "$out/sim_exact_20ps.txt"
  set_value "$lib" "$mid" cell_rise 0 6 0.02 > "$out/mid_20ps.lib"
  judge "${mid}_exact_committed" pass "$lib" "$mid" "$out/sim_exact.txt"
  grep -q " 0 misses$" "$out/${mid}_exact_committed.txt" || { echo "FAIL: the committed file has misses against its own delays"; fail=1; }
  v=$(awk '$1==6 && $2==0 {print $6}' "$out/mid_lib.txt")
  for edge in "up_past 1.052 fail" "up_inside 1.048 pass" "down_past 0.948 fail" "down_inside 0.952 pass"; do
    read -r name k expect <<<"$edge"
    set_value "$lib" "$mid" cell_fall 6 0 "$(awk -v v="$v" -v k="$k" 'BEGIN {printf "%.9g", v*k}')" > "$out/one_rel_$name.lib"
    judge "${mid}_one_cell_fall_5pct_$name" "$expect" "$out/one_rel_$name.lib" "$mid" "$out/sim_exact.txt"
  done
  for edge in "up_past 0.0221 fail" "up_inside 0.0219 pass" "down_past 0.0179 fail" "down_inside 0.0181 pass"; do
    read -r name v expect <<<"$edge"
    set_value "$lib" "$mid" cell_rise 0 6 "$v" > "$out/one_abs_$name.lib"
    judge "${mid}_one_cell_rise_2ps_$name" "$expect" "$out/one_abs_$name.lib" "$mid" "$out/sim_exact_20ps.txt"
  done
  . "$root/tests/cases/lib/patched_copy.sh"
  if bug=$(patched_copy char/resim.sh "$root/tests/cases/lib/resim_tol_min.sed" "$out/tol_min"); then
    for c in "one_rel_up_inside sim_exact" "one_abs_down_inside sim_exact_20ps"; do
      set -- $c
      if RESIM_SIM="$out/$2.txt" bash "$bug" "$mid" "$out/$1.lib" typ > "$out/tol_min_$1.txt" 2>&1; then
        echo "FAIL: the copy with the smaller tolerance passed $1"; fail=1
      else echo "ok: the copy with the smaller tolerance is caught on $1: $(grep -m1 '^MISS' "$out/tol_min_$1.txt")"; fi
    done
  else echo "FAIL: resim_tol_min.sed plants nothing"; fail=1; fi
else echo "FAIL: no kept simulation or no tables of $mid"; fail=1; fi
# A kept simulation is not reused for another cell.
set -- $(awk '!/^#/ && ($2=="driver" || $2=="logic") {print $1}' "$root/cells/CELLS")
if [ $# -ge 2 ]; then
  RESIM_SIM="$root/build/resim/typ/$1.sim.txt" bash "$root/char/resim.sh" "$2" "$lib" typ > "$out/other_cell.txt" 2>&1
  [ $? -eq 2 ] && echo "ok: a simulation of $1 is refused for $2" || { echo "FAIL: the simulation of $1 was used for $2"; fail=1; }
fi
# The point set (RESIM_POINTS, char/char.env) holds the tables' four corners, the centre and
# every point the cases above move; a point set naming no table point, or not i:j, cannot run
# (exit 2, never a pass).
. "$root/char/char.env"
for p in 0:0 0:6 6:0 6:6 3:3; do
  case ",$RESIM_POINTS," in *",$p,"*) ;; *) echo "FAIL: RESIM_POINTS lacks $p"; fail=1 ;; esac
done
d1=$(awk '!/^#/ && ($2=="driver" || $2=="logic") {print $1; exit}' "$root/cells/CELLS")
for bad in "9:9" "0:0,x"; do
  RESIM_POINTS="$bad" RESIM_SIM="$root/build/resim/typ/$d1.sim.txt" bash "$root/char/resim.sh" "$d1" "$lib" typ > "$out/points_bad.txt" 2>&1
  [ $? -eq 2 ] && echo "ok: RESIM_POINTS=$bad cannot run ($(tail -n 1 "$out/points_bad.txt"))" || { echo "FAIL: RESIM_POINTS=$bad did not exit 2"; fail=1; }
done
# The full re-simulation's report picks each run's greatest deviation (char/resim_greatest.awk):
# on four point lines (tests/cases/lib/resim_points.txt: +3.00 % first, the others smaller)
# as written and turned round; a copy keeping the least (resim_greatest_least.sed) must miss.
tac "$root/tests/cases/lib/resim_points.txt" > "$out/resim_points_rev.txt"
want="+3.00 at (cell_fall, 1.5, 0.18)"
for f in "$root/tests/cases/lib/resim_points.txt" "$out/resim_points_rev.txt"; do
  got=$(awk -f "$root/char/resim_greatest.awk" "$f")
  [ "$got" = "$want" ] && echo "ok: greatest deviation, $(basename "$f"): $got" || { echo "FAIL: greatest deviation of $(basename "$f"): '$got', not '$want'"; fail=1; }
  got=$(sed -f "$root/tests/cases/lib/resim_greatest_least.sed" "$root/char/resim_greatest.awk" > "$out/least.awk"; awk -f "$out/least.awk" "$f")
  [ "$got" != "$want" ] && echo "ok: the copy keeping the least is caught on $(basename "$f"): $got" || { echo "FAIL: the copy keeping the least passed $(basename "$f")"; fail=1; }
done
: > "$out/no_points.txt"
awk -f "$root/char/resim_greatest.awk" "$out/no_points.txt" > /dev/null && { echo "FAIL: no point line gave a greatest deviation"; fail=1; } || echo "ok: no point line: no greatest deviation"
exit $fail
