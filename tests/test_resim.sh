#!/usr/bin/env bash
# The delay tables of every driver in the committed Liberty files, re-simulated point
# by point in ngspice with char/resim_bench.sp.in (not the characterisation bench), lie within
# 5 % or 2 ps of the direct result (make resim, both corners).
# Then, against the simulation make resim kept (char/resim.sh, RESIM_SIM: nothing simulated
# again), copies of the typical file with one value moved must be judged at the tolerance's
# edge, per driver: a cell_rise value 5.2 % over / under the simulation fails, 4.8 % passes;
# where the simulation is 20 ps (a cell_fall point of a copy of it), 2 ps rules: 2.1 ps off
# fails, 1.9 ps passes. As CI's damage, one cell_fall value halved must be caught. (Only for a
# driver whose committed tables pass against that simulation.)
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/config/kit.sh"
out="$root/build/tests/resim"; rm -rf "$out"; mkdir -p "$out"
fail=0
make -C "$root" -j"$(nproc)" resim || { echo "FAIL: make resim"; fail=1; }
lib="$root/views/lib/$(bash "$root/config/corners.sh" lib typ)"
. "$root/tests/lib_edit.sh"   # set_value
# judge NAME EXPECT LIB DRIVER SIM: char/resim.sh on LIB against the kept simulation SIM
judge() {
  local got
  if RESIM_SIM="$5" bash "$root/char/resim.sh" "$4" "$3" typ > "$out/$1.txt" 2>&1; then got=pass; else got=fail; fi
  if [ "$got" != "$2" ]; then echo "FAIL: $1 should $2, did $got:"; grep -v '^ok' "$out/$1.txt" | head -5; fail=1
  else echo "ok: $1: $got $(grep -m1 '^MISS' "$out/$1.txt")"; fi
}
for driver in $(awk '!/^#/ && ($2=="driver" || $2=="logic") {print $1}' "$root/cells/CELLS"); do
  sim="$root/build/resim/typ/$driver.sim.txt"
  [ -s "$sim" ] || { echo "FAIL: make resim kept no simulation of $driver ($sim)"; fail=1; continue; }
  # the edge cases say something only where the committed tables pass
  if ! RESIM_SIM="$sim" bash "$root/char/resim.sh" "$driver" "$lib" typ > "$out/${driver}_committed.txt" 2>&1; then
    echo "FAIL: edge cases of $driver skipped: its committed tables miss the simulation ($(grep -m1 MISS "$out/${driver}_committed.txt"))"
    fail=1; continue
  fi
  # CI's damage: the 4th value of the 4th row of cell_fall halved (a mid-table point).
  v=$(awk '$1=="f" && $2==3 && $3==3 {printf "%.6g", $4*1e9 / 2}' "$sim")
  set_value "$lib" "$driver" cell_fall 3 3 "$v" > "$out/halved.lib"
  judge "${driver}_cell_fall_halved" fail "$out/halved.lib" "$driver" "$sim"
  # 5 %: cell_rise at (3, 3), where 5 % of the simulation is far over 2 ps.
  s=$(awk '$1=="r" && $2==3 && $3==3 {print $4*1e9}' "$sim")
  for edge in "up_past 1.052 fail" "up_inside 1.048 pass" "down_past 0.948 fail" "down_inside 0.952 pass"; do
    read -r name k expect <<<"$edge"
    set_value "$lib" "$driver" cell_rise 3 3 "$(awk -v s="$s" -v k="$k" 'BEGIN {printf "%.6g", s*k}')" > "$out/rel_$name.lib"
    judge "${driver}_5pct_$name" "$expect" "$out/rel_$name.lib" "$driver" "$sim"
  done
  # 2 ps: a copy of the simulation whose cell_fall at (0, 0) is 20 ps (5 % of it would be 1 ps).
  awk '$1=="f" && $2==0 && $3==0 {$4="2e-11"} {print}' "$sim" > "$out/sim_20ps.txt"
  for edge in "up_past 0.0221 fail" "up_inside 0.0219 pass" "down_past 0.0179 fail" "down_inside 0.0181 pass"; do
    read -r name v expect <<<"$edge"
    set_value "$lib" "$driver" cell_fall 0 0 "$v" > "$out/abs_$name.lib"
    judge "${driver}_2ps_$name" "$expect" "$out/abs_$name.lib" "$driver" "$out/sim_20ps.txt"
  done
done
# A kept simulation is not reused for another cell.
set -- $(awk '!/^#/ && ($2=="driver" || $2=="logic") {print $1}' "$root/cells/CELLS")
if [ $# -ge 2 ]; then
  RESIM_SIM="$root/build/resim/typ/$1.sim.txt" bash "$root/char/resim.sh" "$2" "$lib" typ > "$out/other_cell.txt" 2>&1
  [ $? -eq 2 ] && echo "ok: a simulation of $1 is refused for $2" || { echo "FAIL: the simulation of $1 was used for $2"; fail=1; }
fi
exit $fail
