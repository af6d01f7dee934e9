#!/usr/bin/env bash
# Every figure flboost publishes in reports/ is recomputed from the results it came from: the
# sign-off report (make report: DRC counts, LVS verdicts, line-bench delays, areas, the block's
# lengths and slacks) and every study of the main job (make studies: the first look at the
# rivals, the EE design study, the reading of the conventional driver, the retention look) are
# written anew into build/reports and must equal the committed files; a copy with one figure
# changed must fail the same comparison. Every target a report marks NOT MET has its row in
# GAPS.md (a copy of GAPS.md without it must fail), and none is left not evaluated. The Liberty
# area of every cell equals its LEF SIZE (a copy with one area changed must fail). Every least
# or greatest value the reports and studies pick, and every verdict a study gives over several
# cells, temperatures, corners or devices, is tested on small inputs (tests/cases/reports),
# the scripts run in a copy of the tree with stand-ins for the benches and ngspice.
set -u
. "$(dirname "$0")/lib.sh"
build="$(mk print-BUILD)"
work="$build/tests/reports"; rm -rf "$work"; mkdir -p "$work"

# same REPORT NEW: identical text, or the lines that differ
same() { diff -u "$1" "$2" > "$work/$(basename "$1").diff"; }

mk report || miss "make report failed"
mk studies || miss "make studies failed"
reports="signoff.md $(for r in $(mk print-STUDY_REPORTS); do basename "$r"; done)"
for r in $reports; do
  if [ ! -s "$build/reports/$r" ]; then miss "no regenerated $r"; continue; fi
  if same "$root/reports/$r" "$build/reports/$r"; then echo "ok: reports/$r equals its recomputation"
  else miss "reports/$r differs from its recomputation:"; head -n 20 "$work/$r.diff"; fi
done

# Self-check: the first number of the first table row of each report changed in a copy.
for r in $reports; do
  [ -s "$root/reports/$r" ] || continue
  awk '!done && /^\| [a-z]/ && match($0, /[0-9]+\.[0-9]+/) {
         v = substr($0, RSTART, RLENGTH); $0 = substr($0, 1, RSTART-1) (v + 0.001) substr($0, RSTART+RLENGTH); done = 1 }
       {print}' "$root/reports/$r" > "$work/damaged_$r"
  if cmp -s "$work/damaged_$r" "$root/reports/$r"; then miss "self-check could not change a figure of $r"
  elif same "$work/damaged_$r" "$build/reports/$r"; then miss "self-check: a changed figure of $r passed"
  else echo "caught: a changed figure of $r"; fi
done

# Every target a committed report marks NOT MET ("Target: ... CELL ... NOT MET", CELL the first
# of our cells, fl_..., the line names) has a row of GAPS.md naming CELL; a target not evaluated
# is a miss whatever GAPS.md holds (a check that could not run).
# unmet_without_row GAPS REPORT...: prints each such target without its row; fails if any
unmet_without_row() {
  awk -v gaps="$1" 'BEGIN { while ((getline l < gaps) > 0) if (l ~ /^\|/) { n = split(l, w, /[^A-Za-z0-9_]+/); for (i = 1; i <= n; i++) row[w[i]] = 1 } }
    /^Target: / && !/: met$/ { c = ""; for (i = 2; i <= NF && c == ""; i++) if ($i ~ /^fl_/) { c = $i; sub(/[^A-Za-z0-9_]+$/, "", c) }
      if (/NOT MET/ && c in row) next
      print (c == "" ? "a target naming no cell" : c) (/NOT MET/ ? "" : " (not evaluated)"); bad = 1 }
    END { exit bad }' "${@:2}"
}
unmet=$(cat "$root"/reports/*.md | awk '/^Target: / && /NOT MET/ {for (i = 2; i <= NF; i++) if ($i ~ /^fl_/) {sub(/[^A-Za-z0-9_]+$/, "", $i); print $i; break}}' | sort -u | tr '\n' ' ')
if m=$(unmet_without_row "$root/GAPS.md" "$root"/reports/*.md); then echo "ok: every unmet target has its GAPS.md row (${unmet:-none unmet})"
else miss "unmet targets without a GAPS.md row: $(echo $m)"; fi
if [ -n "$unmet" ]; then
  first=${unmet%% *}
  grep -v "$first" "$root/GAPS.md" > "$work/gaps_without.md"
  unmet_without_row "$work/gaps_without.md" "$root"/reports/*.md > /dev/null && miss "self-check: GAPS.md without $first's row passed" \
    || echo "caught: GAPS.md without the row of $first"
fi
# Written targets (tests/cases/reports/unmet_targets.md: three not met, among met ones) against
# rows (unmet_gaps.md): one row missing, the middle or the last target's, or naming another
# cell whose name starts with the target's, must fail, naming that cell alone; a target not
# evaluated must fail; every row present must pass.
ut="$root/tests/cases/reports/unmet_targets.md"; ug="$root/tests/cases/reports/unmet_gaps.md"
if m=$(unmet_without_row "$ug" "$ut"); then echo "ok: written targets, every row present: pass"
else miss "written targets with every row: $m"; fi
for c in fl_bufrc_ee_16 fl_bufrc_ee_8; do
  grep -v "| $c " "$ug" > "$work/gaps_no_$c.md"
  m=$(unmet_without_row "$work/gaps_no_$c.md" "$ut")
  [ $? -ne 0 ] && [ "$m" = "$c" ] && echo "caught: written targets without the row of $c" || miss "written targets without the row of $c: got '$m'"
done
sed 's/| fl_bufrc_ee_8 /| fl_bufrc_ee_80 /' "$ug" > "$work/gaps_ee_80.md"
m=$(unmet_without_row "$work/gaps_ee_80.md" "$ut")
[ $? -ne 0 ] && [ "$m" = fl_bufrc_ee_8 ] && echo "caught: a row of fl_bufrc_ee_80 taken for fl_bufrc_ee_8" || miss "a row of fl_bufrc_ee_80 for fl_bufrc_ee_8: got '$m'"
{ cat "$ut"; echo "Target: fl_bufrc_plain_2 has no kit peer sg13g2_buf_2 among KIT_PEERS: not evaluated"; } > "$work/targets_not_evaluated.md"
m=$(unmet_without_row "$ug" "$work/targets_not_evaluated.md")
[ $? -ne 0 ] && [ "$m" = "fl_bufrc_plain_2 (not evaluated)" ] && echo "caught: a target not evaluated" || miss "a target not evaluated: got '$m'"

# Liberty area = LEF SIZE, for every cell of every corner's Liberty.
lef="$root/views/lef/flboost.lef"
lef_area() { awk '$1=="MACRO" {m=$2} m && $1=="SIZE" {printf "%s %.6f\n", m, $2*$4; m=""}' "$1" | sort; }
lib_area() { awk '$1=="cell" {c=$2; gsub(/[()]/, "", c)} c && $1=="area" {v=$3; sub(/;/, "", v); printf "%s %.6f\n", c, v; c=""}' "$1" | sort; }
lef_area "$lef" > "$work/lef_area.txt"
for lib in "$root"/views/lib/*.lib; do
  lib_area "$lib" > "$work/lib_area.txt"
  if diff "$work/lef_area.txt" "$work/lib_area.txt" > /dev/null; then echo "ok: $(basename "$lib") areas equal the LEF SIZEs"
  else miss "$(basename "$lib") areas differ from the LEF SIZEs: $(diff "$work/lef_area.txt" "$work/lib_area.txt" | grep '^[<>]' | head -4 | tr '\n' ' ')"; fi
done
lib1="$(ls "$root"/views/lib/*.lib | head -n 1)"
awk '!done && $1=="area" {$0 = "    area : 1.5;"; done=1} {print}' "$lib1" > "$work/area_changed.lib"
lib_area "$work/area_changed.lib" > "$work/lib_area2.txt"
diff -q "$work/lef_area.txt" "$work/lib_area2.txt" > /dev/null && miss "self-check: a changed Liberty area passed" \
  || echo "caught: a Liberty area that differs from the LEF SIZE"

# ---- The least and greatest values the reports and studies pick, and the verdicts a study
# gives over several items, on small inputs (no simulation): each pick with the extreme item
# first and with it last; each verdict with one item failing among many, just past its limit,
# per side and per kind of miss, and the same just inside passing. A deliberate test bug
# (tests/cases/reports/*.sed: min and max, or < and >, changed places) in a copy of the script
# must make the same cases fail.
cases="$root/tests/cases/reports"
# check WHAT GOT WANT: one case (with quiet set, only counted in fails: the patched copies)
fails=0
caught() { [ -n "${quiet:-}" ] && [ "$fails" -gt 0 ]; }   # a patched copy already caught: skip its other runs
check() {
  if [ "$2" = "$3" ]; then [ -n "${quiet:-}" ] || echo "ok: $1: $2"
  else fails=$((fails + 1)); [ -n "${quiet:-}" ] || echo "MISS: $1: got '$2', want '$3'"; fi
}
suite() { fails=0; "$1"; misses=$((misses + fails)); }
# patched FILE SED FUNC: FILE (in the copy of the tree) patched by SED; FUNC's cases must miss
patched() {
  local pf="$1" pbug="$2"
  cp "$pf" "$pf.orig"; sed -f "$cases/$pbug" "$pf.orig" > "$pf"
  if cmp -s "$pf" "$pf.orig"; then miss "self-check: $pbug changed nothing in $(basename "$pf")"
  else
    fails=0; quiet=1 "$3"
    if [ "$fails" -gt 0 ]; then echo "caught: $pbug"; else miss "self-check: $pbug passed every case of $3"; fi
  fi
  mv "$pf.orig" "$pf"
}
# A copy of the tree for the scripts: config, char, cells and sim as they are, but stand-ins for
# the hold and line benches (stub_*.sh) that give the results a case writes.
fake="$work/root"; mkdir -p "$fake/sim" "$fake/studies" "$fake/reports" "$work/bin"
for d in config char cells; do ln -s "$root/$d" "$fake/$d"; done
for f in "$root"/sim/*; do ln -s "$f" "$fake/sim/"; done
ln -sf "$cases/stub_hold_bench.sh" "$fake/sim/hold_bench.sh"
ln -sf "$cases/stub_line_bench.sh" "$fake/sim/line_bench.sh"
for s in retention conv_reading ee_design; do cp -r "$root/studies/$s" "$fake/studies/"; done
cp "$root/reports/device_width.py" "$fake/reports/"
ln -s "$cases/fake_ngspice.sh" "$work/bin/ngspice"

# -- Retention (studies/retention/retention.sh): each cell's least and greatest droop at each
# temperature; "no result" and exit 1 for a node without its peak, end or droop, or a bench
# that gave nothing: the third of four results (fl_bufrc_ee_4 at 27 C), its third node (vneg2).
ret_cells=$(awk -F= '$1 == "CELLS" {print $2}' "$root/studies/retention/retention.env")
ret_temps=$(awk -F= '$1 == "TEMPS" {print $2}' "$root/studies/retention/retention.env")
ret_hold=$(awk -F= '$1 == "HOLD_NS" {print $2}' "$root/studies/retention/retention.env")
hold_files() {  # CASE DIR: the stand-in hold bench's results of CASE (retention_droops.txt)
  mkdir -p "$2"
  awk -v c="$1" -v dir="$2" -v cells="$root/cells/CELLS" '
    BEGIN { while ((getline l < cells) > 0) { split(l, f, " "); if (f[1] !~ /^#/) b[f[1]] = f[6] } }
    $1 == "hold" && $2 == c { n = split(b[$3], nd, ","); out = dir "/" $3 "_" $4 ".txt"
      if (n != NF - 4) { print "retention_droops.txt: " $3 " has " n " boosted nodes" > "/dev/stderr"; exit 1 }
      print "cell " $3 > out
      for (i = 1; i <= n; i++) { s = substr(nd[i], length(nd[i])); m = substr(nd[i], 1, length(nd[i]) - 1); d = $(i + 4) / 1000
        pk = (s == "-") ? -0.3 : 0.9; en = (s == "-") ? pk + d : pk - d
        printf "hold_%s_peak_V %.6f\nhold_%s_end_V %.6f\nhold_%s_droop_V %.6f\n", m, pk, m, en, m, d > out }
      close(out) }' "$cases/retention_droops.txt"
}
ret_run() {  # DIR: the retention look on the results in DIR/in; sets rc, writes DIR/out.md
  caught && return
  STUB_CASE="$1/in" bash "$fake/studies/retention/retention.sh" "$1/out.md" "$1/run" > "$1/log" 2>&1; rc=$?
}
retention_cases() {
  local c d t want sep cell k
  for c in first last; do
    d="$work/ret_$c"; rm -rf "$d"; hold_files "$c" "$d/in"; ret_run "$d"
    check "retention, the greatest droop $c: exit" "$rc" 0
    for t in $ret_temps; do
      want="At $t C the droop over $ret_hold ns is"; sep=" "
      for cell in $ret_cells; do
        want+="$sep$(awk -v c="$c" -v t="$t" -v n="$cell" '$1 == "expect" && $2 == c && $3 == t && $4 == n {print $5 " to " $6 " mV"}' "$cases/retention_droops.txt") for $cell"; sep="; "
      done
      check "retention, the greatest droop $c, $t C: each cell's least and greatest" "$(grep "^At $t C" "$d/out.md")" "$want."
    done
  done
  for k in peak end droop; do
    d="$work/ret_no_$k"; rm -rf "$d"; hold_files first "$d/in"
    sed -i "/^hold_vneg2_${k}_V /d" "$d/in/fl_bufrc_ee_4_27.txt"; ret_run "$d"
    check "retention, vneg2 of fl_bufrc_ee_4 at 27 C without its $k: exit" "$rc" 1
    check "retention, vneg2 of fl_bufrc_ee_4 at 27 C without its $k: the rows without a result" \
      "$(grep 'no result' "$d/out.md" | cut -d'|' -f2-4 | tr -s ' ')" " fl_bufrc_ee_4 | 27 | vneg2- "
  done
  d="$work/ret_no_bench"; rm -rf "$d"; hold_files first "$d/in"; rm "$d/in/fl_bufrc_ee_4_27.txt"; ret_run "$d"
  check "retention, no result of fl_bufrc_ee_4 at 27 C: exit" "$rc" 1
  check "retention, no result of fl_bufrc_ee_4 at 27 C: its summary" "$(grep -o '[^;]*no result for [a-z0-9_]*' "$d/out.md")" " no result for fl_bufrc_ee_4"
}
suite retention_cases
patched "$fake/studies/retention/retention.sh" retention_minmax.sed retention_cases

# -- The reading of the conventional driver (studies/conv_reading/conv_reading.sh) on copies of
# its bench results (build/studies/conv_reading): its verdict needs the drawn reading to switch
# the line (both far-end delays measured) and the rail reading's v1n to stay at most VDD/2 at
# every corner. Each kind of miss at the last corner alone; the rail's v1n 0.1 mV over VDD/2
# fails, 0.1 mV under passes; a bench that did not run is no result.
conv_in="$build/studies/conv_reading"
conv_run() {  # NAME FILE SED: the study on copies of the results, FILE edited by SED ("-": none)
  local d="$work/conv_$1" f
  caught && return
  rm -rf "$d"; mkdir -p "$d/in"
  for f in drawn_typ drawn_slow rail_typ rail_slow; do
    [ -s "$conv_in/$f.txt" ] && cp "$conv_in/$f.txt" "$d/in/" || echo "no result $conv_in/$f.txt to copy"
  done
  [ "$2" = - ] || sed -i "$3" "$d/in/$2.txt"
  STUB_CASE="$d/in" bash "$fake/studies/conv_reading/conv_reading.sh" "$d/out.md" "$d/run" > "$d/log" 2>&1; rc=$?
  verdict=$(grep '^Verdict' "$d/out.md" 2>/dev/null)
  slow_drawn=$(grep '^| drawn | slow |' "$d/out.md" | awk -F'|' '{gsub(/ /, "", $(NF-1)); print $(NF-1)}')
}
conv_cases() {
  local ok="Verdict: the drawn reading (gates on vx) switches the line at every corner, with both sides boosted;" half e f
  half=$(awk '$1 == "vdd_V" {print $2 / 2}' "$conv_in/rail_slow.txt")
  conv_run as_run - -; check "conv_reading, the results as run: exit, verdict" "$rc $verdict" "0 $ok"
  for e in 's/^d_far_inrise_s .*/d_far_inrise_s nan/' 's/^d_far_infall_s .*/d_far_infall_s nan/' '/^d_far_inrise_s /d' '/^d_far_infall_s /d'; do
    conv_run drawn drawn_slow "$e"
    check "conv_reading, the drawn reading at slow: $e: exit, verdict, line switches" "$rc $verdict $slow_drawn" \
      "1 Verdict: NOT as expected (drawn switches: 0, rail fails: 1) no"
  done
  for e in "s/^boost_v1n_V .*/boost_v1n_V $(awk -v h="$half" 'BEGIN {printf "%.4f", h + 0.0001}')/" 's/^boost_v1n_V .*/boost_v1n_V nan/' '/^boost_v1n_V /d'; do
    conv_run rail rail_slow "$e"
    check "conv_reading, the rail reading at slow: $e: exit, verdict" "$rc $verdict" "1 Verdict: NOT as expected (drawn switches: 1, rail fails: 0)"
  done
  conv_run rail_under rail_slow "s/^boost_v1n_V .*/boost_v1n_V $(awk -v h="$half" 'BEGIN {printf "%.4f", h - 0.0001}')/"
  check "conv_reading, the rail reading's v1n at slow 0.1 mV under VDD/2: exit, verdict" "$rc $verdict" "0 $ok"
  for f in drawn rail; do
    conv_run "no_$f" "${f}_slow" 's/^verdict .*/verdict error/'
    check "conv_reading, the $f bench at slow did not run: exit, its row" "$rc $(grep -c "^| $f | slow | no result" "$work/conv_no_$f/out.md" 2>/dev/null)" "1 1"
  done
}
suite conv_cases
patched "$fake/studies/conv_reading/conv_reading.sh" conv_rail_side.sed conv_cases

# -- The EE design study's picks (studies/ee_design/results.sh, the functions ee_design.sh
# reads its results with), on written bench results (tests/cases/reports/bench: one within
# every limit, and one of each kind of miss).
bench="$cases/bench"
load_env "$root/sim/limits.env"
ee() { . "$fake/studies/ee_design/results.sh"; }   # the functions, as the copy has them
ee_limits() {
  local t f w o x
  ee
  # limits over the corners and lines of an option: one result of each kind of miss, second of
  # three and last of three, the others passing
  for t in "fwd:forward bias > $FWD_BIAS_MAX_V V" "boost:boost < $BOOST_MIN_V V" "swing:no full swing" \
           "value:verdict fail" "error:verdict error" "noverdict:verdict missing" "none:no result" \
           "nofwd:no forward-bias verdict"; do
    f="$bench/${t%%:*}.txt"; w="${t#*:}"
    check "limits, $(basename "$f") second of three" "$(limits "$bench/pass.txt" "$f" "$bench/pass.txt")" "$w"
    check "limits, $(basename "$f") last of three" "$(limits "$bench/pass.txt" "$bench/pass.txt" "$f")" "$w"
  done
  check "limits, every result within" "$(limits "$bench/pass.txt" "$bench/pass.txt" "$bench/pass.txt")" yes
  # the cell's misses at a corner and line (the study fails on them): one result of four, third
  # or last; forward bias alone is reported, not a miss of the study
  for t in "swing:swing: far end high 0.5399 V < 0.5400 V" "boost:boost: vpos1 reaches 0.6999 V, 0.0999 V past its rail < 0.100 V" \
           "value:value: no d_far_inrise_s" "error:ngspice exited 1 (see ngspice.log)" "noverdict:no verdict" "none:no verdict" "fwd:"; do
    f="$bench/${t%%:*}.txt"; w="${t#*:}"
    for o in "pass pass x pass" "pass pass pass x"; do
      check "cell_misses, $(basename "$f") in $o" "$(for x in $o; do [ "$x" = x ] && x=$f || x=$bench/$x.txt; cell_misses "$x"; done)" "$w"
    done
  done
}
ee_fastest() {
  local w
  ee
  # the fastest option within every limit: the fastest first, then last; a faster one that
  # misses a limit (each kind), or has no delay, is passed over
  check "fastest, the fastest first" "$(printf 'a 1.500 yes\nb 2.000 yes\nc 3.000 yes\n' | fastest)" a
  check "fastest, the fastest last" "$(printf 'c 3.000 yes\nb 2.000 yes\na 1.500 yes\n' | fastest)" a
  check "fastest, none within" "$(printf 'c 3.000 boost < 0.10 V\n' | fastest)" ""
  for w in "forward bias > 0.30 V" "boost < 0.10 V" "no full swing" "no result" "verdict fail" "verdict error"; do
    check "fastest, a faster one with $w" "$(printf 'c 3.000 yes\nx 1.000 %s\nb 2.000 yes\n' "$w" | fastest)" b
  done
  check "fastest, one without a delay" "$(printf 'c 3.000 yes\nx n/a yes\nb 2.000 yes\n' | fastest)" b
}
ee_largest() {
  ee
  # the largest plates within every limit: the largest first, then last; a larger one that
  # misses a limit is passed over
  check "largest_plates, the largest first" "$(printf '3.8 3.4 yes\n2 2 yes\n3 3 yes\n' | largest_plates)" "3.8 x 3.8 / 3.4 x 3.4"
  check "largest_plates, the largest last" "$(printf '2 2 yes\n3 3 yes\n3.8 3.4 yes\n' | largest_plates)" "3.8 x 3.8 / 3.4 x 3.4"
  check "largest_plates, a larger one with forward bias" "$(printf '2 2 yes\n3.8 3.4 yes\n4 3.6 forward bias > 0.30 V\n' | largest_plates)" "3.8 x 3.8 / 3.4 x 3.4"
  check "largest_plates, none within" "$(printf '2 2 boost < 0.10 V\n' | largest_plates)" ""
}
ee_past_rail() {
  ee
  # the greatest forward bias of a side over results (each the greatest over every node): the greatest first, then last,
  # in another result; nodes that stay inside their rail give the greatest (least negative);
  # a node without a value gives n/a
  printf 'vdd_V 0.60\nfwd_below_ground_V 0.3300\nfwd_above_VDD_V 0.3300\n' > "$work/peak_a.txt"
  printf 'vdd_V 0.54\nfwd_below_ground_V 0.2500\nfwd_above_VDD_V 0.3400\n' > "$work/peak_b.txt"
  printf 'vdd_V 0.60\nfwd_below_ground_V 0.3200\nfwd_above_VDD_V 0.2900\n' > "$work/peak_c.txt"
  printf 'vdd_V 0.60\nfwd_below_ground_V -0.0100\nfwd_above_VDD_V -0.0100\n' > "$work/peak_inside.txt"
  grep -v fwd_below "$work/peak_a.txt" > "$work/peak_novalue.txt"
  check "past_rail -, the greatest first" "$(past_rail - "$work/peak_a.txt" "$work/peak_b.txt" "$work/peak_c.txt")" 0.330
  check "past_rail -, the greatest last" "$(past_rail - "$work/peak_c.txt" "$work/peak_b.txt" "$work/peak_a.txt")" 0.330
  check "past_rail +, the greatest first" "$(past_rail + "$work/peak_b.txt" "$work/peak_a.txt" "$work/peak_c.txt")" 0.340
  check "past_rail +, the greatest last" "$(past_rail + "$work/peak_c.txt" "$work/peak_a.txt" "$work/peak_b.txt")" 0.340
  check "past_rail -, inside the rail" "$(past_rail - "$work/peak_inside.txt")" -0.010
  check "past_rail +, inside the rail" "$(past_rail + "$work/peak_inside.txt")" -0.010
  check "past_rail -, a value missing" "$(past_rail - "$work/peak_b.txt" "$work/peak_novalue.txt")" n/a
  check "past_rail +, a result missing" "$(past_rail + "$work/peak_a.txt" "$work/no_such.txt")" n/a
}
ee_range() {
  ee
  # the range of the MOS options' C per um^2: least and greatest first, then last
  check "value_range, the extremes first" "$(printf '11.06\n9.99\n10.50\n10.20\n' | value_range)" "9.99-11.06"
  check "value_range, the extremes last" "$(printf '10.50\n10.20\n9.99\n11.06\n' | value_range)" "9.99-11.06"
  check "value_range, a value missing" "$(printf '10.50\n\n11.06\n' | value_range)" n/a
}
ee_reason() {
  ee
  # the reason of FWD_BIAS_MAX_V: each side's junction current 0.01 % under the static current
  # holds, 0.01 % over or equal fails, a missing one fails
  check "fwd_reason, both 0.01 % under" "$(fwd_reason 2.3598e-08 2.4698e-08 2.36e-08 2.47e-08)" holds
  check "fwd_reason, negative side 0.01 % over" "$(fwd_reason 2.3602e-08 2.4698e-08 2.36e-08 2.47e-08)" fails
  check "fwd_reason, positive side 0.01 % over" "$(fwd_reason 2.3598e-08 2.4702e-08 2.36e-08 2.47e-08)" fails
  check "fwd_reason, negative side equal" "$(fwd_reason 2.36e-08 2.4698e-08 2.36e-08 2.47e-08)" fails
  check "fwd_reason, a current missing" "$(fwd_reason 2.3598e-08 "" 2.36e-08 2.47e-08)" fails
}
for t in limits fastest largest past_rail range reason; do suite "ee_$t"; done
for t in fastest largest past_rail range reason; do patched "$fake/studies/ee_design/results.sh" "ee_$t.sed" "ee_$t"; done

# -- The EE design study's T1/T2 state check (studies/ee_design/states.sh) on node voltages
# given to it by a stand-in ngspice (fake_ngspice.sh): a copy of the typical corner's measures
# (build/studies/ee_design/run/states/run/typ/meas.txt) with one node moved. A device is on at a
# gate drive of at least VDD/2 (NMOS: from the lower of drain and source, PMOS: the higher), off
# at most OFF_MAX_V (0.1 V): each threshold 0.1 mV past for one device, not the first, at T1
# and at T2, NMOS and PMOS, must give that one mismatch; all of them 0.1 mV inside, with a
# conducting device's drain or source 0.4 V from its other one, must pass.
st_meas="$build/studies/ee_design/run/states/run/typ/meas.txt"
st_run() {  # NAME NODE=VALUE...: the check on the measures with those nodes moved; sets rc, st (its report)
  local d="$work/states_$1" a; shift
  caught && return
  rm -rf "$d"; mkdir -p "$d"
  cp "$st_meas" "$d/meas.txt" 2>/dev/null || echo "no measures $st_meas to copy"
  for a in "$@"; do
    if [ "${a#*=}" = - ]; then sed -i "/^${a%%=*} /d" "$d/meas.txt"; else sed -i "s/^${a%%=*} .*/${a%%=*} ${a#*=}/" "$d/meas.txt"; fi
  done
  PATH="$work/bin:$PATH" FAKE_MEAS="$d/meas.txt" bash "$fake/studies/ee_design/states.sh" typ "$d/out.md" > "$d/log" 2>&1; rc=$?
  st="$d/out.md"
}
st_row() { grep "^| $1 " "$st" | cut -d'|' -f"$2" | tr -d ' '; }   # DEVICE COLUMN
states_cases() {
  local v1 under over
  v1=$(awk '$1 == "t1_vpos1" {print $2}' "$st_meas")
  under=$(awk -v v="$v1" 'BEGIN {printf "%.7f", v - 0.0999}'); over=$(awk -v v="$v1" 'BEGIN {printf "%.7f", v - 0.1001}')
  st_run as_run; check "states, the measures as run: exit" "$rc $(tail -n 1 "$st")" "0 states: all as the paper says"
  st_run inside t1_vneg1=0.4 t1_vneg2=0.3001 t2_vpos1=0.2 t2_vpos2=0.2999 t2_vn=0.0999 t1_vpos2="$under"
  check "states, every edge 0.1 mV inside: exit" "$rc $(tail -n 1 "$st")" "0 states: all as the paper says"
  check "states, MN5 at T1 (drain 0.4 V, source 0): drive from the source" "$(st_row XMN5 3)" 0.300
  check "states, MP5 at T2 (drain 0.2 V, source VDD): drive from the source" "$(st_row XMP5 6)" 0.300
  st_run mn5_t1_weak t1_vneg2=0.2999
  check "states, MN5 at T1 0.1 mV under VDD/2" "$rc $(grep -c 'MISMATCH\*\*' "$st") $(st_row XMN5 5)" "1 1 weak/on**MISMATCH**"
  st_run mp5_t2_weak t2_vpos2=0.3001
  check "states, MP5 at T2 0.1 mV under VDD/2" "$rc $(grep -c 'MISMATCH\*\*' "$st") $(st_row XMP5 8)" "1 1 weak/on**MISMATCH**"
  st_run mn1_t2_weak t2_vn=0.1001
  check "states, MN1 at T2 0.1 mV over OFF_MAX_V" "$rc $(grep -c 'MISMATCH\*\*' "$st") $(st_row XMN1 8)" "1 1 weak/off**MISMATCH**"
  st_run mp5_t1_weak t1_vpos2="$over"
  check "states, MP5 at T1 0.1 mV over OFF_MAX_V" "$rc $(grep -c 'MISMATCH\*\*' "$st") $(st_row XMP5 5)" "1 1 weak/off**MISMATCH**"
  st_run no_vneg1 t2_vneg1=-
  check "states, no measure of vneg1 at T2" "$rc $(tail -n 1 "$st")" "1 states: MISMATCH (1)"
}
suite states_cases
patched "$fake/studies/ee_design/states.sh" states_nmos_min.sed states_cases
patched "$fake/studies/ee_design/states.sh" states_pmos_max.sed states_cases

# -- The area of a bootstrapped cell's devices alone (reports/device_width.py), on small GDS
# cells (tests/cases/reports/device_width_cells.txt): the devices' span from the least left
# edge to the greatest right one, the leftmost shape first and last; the sites it needs, at
# most the cell's own.
"$PYTHON_EXE" "$cases/device_width_gds.py" "$cases/device_width_cells.txt" "$work/width_gds" || miss "device_width_gds.py failed"
width_cases() {
  local got n s w
  got=$("$PYTHON_EXE" "$fake/reports/device_width.py" "$work/width_gds" $(awk '$1 == "cell" {print $2}' "$cases/device_width_cells.txt") 2>&1)
  while read -r _ n s w; do
    check "device_width.py, $n: sites, width (um)" "$(awk -v n="$n" '$1 == n {print $2, $3}' <<< "$got")" "$s $w"
  done < <(awk '$1 == "expect"' "$cases/device_width_cells.txt")
}
suite width_cases
patched "$fake/reports/device_width.py" width_span.sed width_cases
patched "$fake/reports/device_width.py" width_sites.sed width_cases

# The two studies' report steps tabulate results make made one bench at a time: each must refuse
# (exit 1, no report) a copy of its results with one bench's result missing (the first, a middle
# one, the last) or ending "verdict fail", and write the same report from an unchanged copy.
study_inputs() {  # NAME SCRIPT RUN REPORT
  local name="$1" script="$2" run="$3" rep="$4" d list n i k t out rc
  d="$work/inputs_$name"; rm -rf "$d"; mkdir -p "$d/ok"
  cp "$run"/*.txt "$d/ok/" 2>/dev/null
  bash "$script" "$d/ok.md" "$d/ok" > "$d/ok.log" 2>&1
  if cmp -s "$d/ok.md" "$rep"; then echo "ok: $name: the report from a copy of its results is the report made"
  else miss "$name: the report from a copy of its results differs from $rep (see $d/ok.log)"; fi
  mapfile -t list < <(bash "$script" --benches | awk '{print ($4 != "" ? $1 "." $2 "." $3 "um" : $1 "." $2 "um")}')
  n=${#list[@]}
  [ "$n" -ge 3 ] || { miss "$name: fewer than 3 benches listed"; return; }
  for i in 0 $((n / 2)) $((n - 1)); do
    for k in missing failed; do
      t="$d/${k}_$i"; rm -rf "$t"; cp -r "$d/ok" "$t"; out="$t.md"
      if [ "$k" = missing ]; then rm -f "$t/${list[$i]}.txt"; else sed -i '$ s/^verdict pass$/verdict fail/' "$t/${list[$i]}.txt"; fi
      bash "$script" "$out" "$t" > "$t.log" 2>&1; rc=$?
      if [ "$rc" = 1 ] && [ ! -e "$out" ] && grep -q "${list[$i]%%.*}" "$t.log"; then
        echo "ok: $name: bench ${list[$i]} $k: refused, no report ($(head -n 1 "$t.log"))"
      else miss "$name: bench ${list[$i]} $k: exit $rc, report $([ -e "$out" ] && echo written || echo none) (see $t.log)"; fi
    done
  done
}
study_inputs first_look "$root/studies/first_look.sh" "$build/studies/first_look" "$build/reports/first_look.md"
study_inputs kit_alternatives "$root/studies/kit_alternatives/kit_alternatives.sh" "$build/studies/kit_alternatives" "$build/reports/kit_alternatives.md"

# The kit-alternatives study's picks (studies/kit_alternatives/tables.awk) on made-up figures
# (tests/cases/reports/kit_alt_figures.txt): the fastest kit-built device (buf_8 -> 4 x buf_16,
# the least mean among the kit's) and the fastest rival (fl_bufrc_ee_16), with the file as
# written (the fastest kit device first, the fastest rival last) and turned round (the other
# way); copies taking the slowest must miss.
mkdir -p "$fake/studies/kit_alternatives"; cp "$root/studies/kit_alternatives/tables.awk" "$fake/studies/kit_alternatives/"
tac "$cases/kit_alt_figures.txt" > "$work/kit_alt_reversed.txt"
kitalt_cases() {
  local f got
  for f in "$cases/kit_alt_figures.txt" "$work/kit_alt_reversed.txt"; do
    got=$(awk -v k=typ -v L=16000 -v ref=sg13g2_buf_16 -v up=sg13g2_buf_2 -v pp=sg13g2_buf_ \
      -f "$fake/studies/kit_alternatives/tables.awk" "$f" 2>&1)
    check "kit alternatives, $(basename "$f"): fastest kit-built" "$(sed -n 's/^Fastest kit-built: \([^,]*\),.*/\1/p' <<< "$got")" "sg13g2_buf_8 -> 4 x sg13g2_buf_16"
    check "kit alternatives, $(basename "$f"): fastest rival" "$(sed -n 's/^Fastest rival: \([^,]*\),.*/\1/p' <<< "$got")" "fl_bufrc_ee_16"
  done
}
suite kitalt_cases
patched "$fake/studies/kit_alternatives/tables.awk" kit_alt_best_max.sed kitalt_cases
patched "$fake/studies/kit_alternatives/tables.awk" kit_alt_fast_max.sed kitalt_cases
finish
