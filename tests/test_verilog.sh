#!/usr/bin/env bash
# views/verilog/flboost.v is what char/make_verilog.py writes from the committed typical
# Liberty file; it compiles with iverilog (with and without USE_POWER_PINS); and a testbench
# shows, for every driver of cells/CELLS, that the output follows its function with the
# specify delays (cell_rise / cell_fall at the stated index point), within 2 ps.
# Self-check: the testbench must fail on a model whose gate is inverted. Edge of the 2 ps, per
# driver and edge: a model whose specify value is 3 ps over or under must fail; every value
# 1 ps over, or under, passes (the models' timescale rounds delays to 1 ps, so these are the
# nearest steps that stay on each side of 2 ps whatever the rounding); each failing model misses
# on its one arc alone. One arc of the middle or last driver 1 ps off is not the regenerated file.
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/config/kit.sh"
out="$root/build/tests/verilog"; rm -rf "$out"; mkdir -p "$out"
v="$root/views/verilog/flboost.v"
fail=0
make -C "$root" verilog-regen || { echo "FAIL: make verilog-regen"; exit 1; }
if diff -u "$v" "$root/build/char/flboost.v"; then echo "ok: flboost.v matches the Liberty file"
else echo "FAIL: views/verilog/flboost.v is not the one written from views/lib"; fail=1; fi
for def in "" "-DUSE_POWER_PINS"; do
  iverilog $def -o "$out/lib.vvp" "$v" || { echo "FAIL: iverilog $def"; fail=1; }
done
# Every driver needs its pins and logic in cells/CELLS before the testbench is written.
. "$root/char/cell_logic.sh"
drivers=$(awk '!/^#/ && ($2=="driver" || $2=="logic") {print $1}' "$root/cells/CELLS")
[ -n "$drivers" ] || { echo "FAIL: no driver in cells/CELLS"; exit 1; }
for cell in $drivers; do cell_logic "$cell" || { echo "FAIL: $cell"; exit 1; }; done
# Testbench: per driver, raise then lower the input; check the output value and its time.
tb="$out/tb.v"
{
  echo '`timescale 1ns/1ps'
  echo 'module tb;'
  echo '  integer errors = 0;'
  for cell in $drivers; do
    cell_logic "$cell"
    in="$in_pin"; o="$out_pin"
    # Specify values of this cell: "(A => X) = (rise, fall);"
    read -r dr df < <(awk -v c="module $cell " 'index($0, c)==1 {on=1} on && /=>/ {
        gsub(/[(),;=]/, " "); print $(NF-1), $NF; exit}' "$v")
    inv=$([ "$sense" = negative_unate ] && echo 1 || echo 0)
    cat <<TB
  reg ${cell}_a = 0; wire ${cell}_x; real ${cell}_t0;
  $cell u_$cell (.$in(${cell}_a), .$o(${cell}_x));
  initial begin
    #100 ${cell}_a = 1; ${cell}_t0 = \$realtime;
    @(${cell}_x); check("$cell rise", ${cell}_x === !$inv, \$realtime - ${cell}_t0, $inv ? $df : $dr);
    #100 ${cell}_a = 0; ${cell}_t0 = \$realtime;
    @(${cell}_x); check("$cell fall", ${cell}_x === $inv, \$realtime - ${cell}_t0, $inv ? $dr : $df);
  end
TB
  done
  # ties: the output holds its constant
  for cell in $(awk '!/^#/ && $2=="tie" {print $1}' "$root/cells/CELLS"); do
    tie_logic "$cell"
    k=$([ "$logic" = hi ] && echo 1 || echo 0)
    cat <<TB
  wire ${cell}_x;
  $cell u_$cell (.$out_pin(${cell}_x));
  initial begin
    #50 check("$cell level", ${cell}_x === 1'b$k, 0.0, 0.0);
  end
TB
  done
  cat <<'TB'
  task check(input [8*40:1] what, input ok, input real dt, input real want);
    begin
      if (!ok || dt < want - 0.002 || dt > want + 0.002) begin
        $display("MISS %0s: value ok=%0d, delay %f ns, specify %f ns", what, ok, dt, want);
        errors = errors + 1;
      end else $display("ok   %0s: delay %f ns", what, dt);
    end
  endtask
  initial begin
    #1000;
    if (errors == 0) $display("TB PASS"); else $display("TB FAIL");
    $finish;
  end
endmodule
TB
} > "$tb"
run_tb() {  # $1 model file; passes when the testbench prints TB PASS
  iverilog -gspecify -o "$out/tb.vvp" "$1" "$tb" && vvp -n "$out/tb.vvp" | tee "$out/tb.out" && grep -q 'TB PASS' "$out/tb.out"
}
run_tb "$v" || { echo "FAIL: testbench"; fail=1; }
sed 's/^  buf (/  not (/' "$v" > "$out/inverted.v"
if run_tb "$out/inverted.v" > /dev/null; then echo "FAIL: self-check: an inverted model passed"; fail=1; fi

# shifted MODEL CELL EDGE PS: MODEL with CELL's specify value moved by PS ps (EDGE rise, fall or both)
shifted() {
  awk -v c="$2" -v e="$3" -v ps="$4" 'index($0, "module ") == 1 {m=$2} m==c && /=>/ {
       match($0, /= *\([^)]*\)/); split(substr($0, RSTART, RLENGTH), v, /[(,) =]+/)
       r=v[2]; f=v[3]; if (e!="fall") r += ps/1000; if (e!="rise") f += ps/1000
       $0=substr($0, 1, RSTART-1) sprintf("= (%.9g, %.9g)", r, f) substr($0, RSTART+RLENGTH)} {print}' "$1"
}
for cell in $drivers; do
  for e in rise fall; do
    for ps in 3 -3; do
      name="${cell}_${e}_${ps}ps"
      shifted "$v" "$cell" $e "$ps" > "$out/$name.v"
      if cmp -s "$v" "$out/$name.v"; then echo "FAIL: could not shift a specify value of $cell"; fail=1
      elif run_tb "$out/$name.v" > "$out/$name.out"; then echo "FAIL: edge case $name passed"; fail=1
      elif [ "$(grep -c '^MISS' "$out/$name.out")" != 1 ] || ! grep -q "^MISS $cell " "$out/$name.out"; then
        echo "FAIL: edge case $name should miss on $cell alone:"; grep '^MISS' "$out/$name.out" | head -3; fail=1
      else echo "ok: edge case $name fails: $(grep -m1 MISS "$out/$name.out")"; fi
    done
  done
done
for ps in 1 -1; do
  m="$out/all_${ps}ps.v"; cp "$v" "$m"
  for cell in $drivers; do shifted "$m" "$cell" both "$ps" > "$m.tmp"; mv "$m.tmp" "$m"; done
  if cmp -s "$v" "$m"; then echo "FAIL: could not shift the specify values"; fail=1
  elif run_tb "$m" > "$out/all_${ps}ps.out"; then echo "ok: edge case every specify value ${ps} ps off passes"
  else echo "FAIL: edge case every specify value ${ps} ps off: $(grep -m1 MISS "$out/all_${ps}ps.out")"; fail=1; fi
done
# One arc among many off by the models' resolution (1 ps), the rest as regenerated: the middle
# driver's rise, then the last driver's fall value, over and under, must differ from the
# regenerated file.
read -r mid last <<<"$(tr ' ' '\n' <<<"$drivers" | grep . | awk '{c[NR]=$1} END {print c[int((NR+1)/2)], c[NR]}')"
for c in "$mid rise 1" "$mid rise -1" "$last fall 1" "$last fall -1"; do
  set -- $c
  shifted "$root/build/char/flboost.v" "$1" "$2" "$3" > "$out/one_$1_$2_$3ps.v"
  if cmp -s "$out/one_$1_$2_$3ps.v" "$root/build/char/flboost.v"; then echo "FAIL: could not shift the $2 value of $1"; fail=1
  elif diff -q "$out/one_$1_$2_$3ps.v" "$root/build/char/flboost.v" > /dev/null; then echo "FAIL: $1's $2 value $3 ps off passed as regenerated"; fail=1
  else echo "ok: $1's $2 value $3 ps off differs from the regenerated file"; fi
done
exit $fail
