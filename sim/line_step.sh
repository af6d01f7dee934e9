#!/usr/bin/env bash
# The line bench's steps against half of them: each named timed cell (default: every driver and
# logic cell of cells/CELLS) at each corner, on the line of config/line.env, run by
# sim/line_bench.sh as set (steps at most 1/LINE_STEP_DIV of the period, reltol LINE_RELTOL)
# and with its steps halved (1/(2 LINE_STEP_DIV), reltol LINE_RELTOL/8: the trapezoidal rule's
# local error goes with the cube of the step, so the error control halves its steps at an
# eighth of the tolerance). Writes a report of the peak forward bias and the largest change of
# any node's extremes per (cell, corner); exits 1 when a peak moves by more than LINE_STEP_TOL_V
# (sim/limits.env) or a run fails.
#   line_step.sh <run folder> <report.md> [CELL ...]     (LINE_STEP_CORNERS: corners, default all)
#   line_step.sh --judge PEAK PEAK_HALF                  the judgement of one pair alone
# Each setting runs from a copy of sim/ under <run folder>/<setting>/ (config/, char/ and
# cells/ linked), so the product's own setting is never switched; one ngspice run at a time
# per job, as many jobs at once as there are cores.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
set -a; . "$here/limits.env"; set +a
. "$here/../config/corners.sh"
# step_judge PEAK PEAK_HALF: "CHANGE_MV pass|fail", pass when the two lie within LINE_STEP_TOL_V
step_judge() { awk -v a="$1" -v b="$2" -v t="$LINE_STEP_TOL_V" 'BEGIN {n = "^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$"
  if (a !~ n || b !~ n) {print "- fail"; exit}; d = a - b; if (d < 0) d = -d; printf "%.2f %s\n", d * 1e3, (d <= t ? "pass" : "fail")}'; }
# line_step.sh --judge PEAK PEAK_HALF: the judgement alone (tests/test_extract_sim.sh)
if [ "${1:-}" = --judge ]; then v=$(step_judge "$2" "$3"); echo "$v"; [ "${v#* }" = pass ]; exit; fi
[ $# -ge 2 ] || { echo "usage: line_step.sh <run folder> <report.md> [CELL ...]" >&2; exit 2; }
cmd="bash sim/line_step.sh $*"
runs="$(realpath -m "$1")"; report="$(realpath -m "$2")"; shift 2
root="$FLBOOST_ROOT"
cells="${*:-$(awk '!/^#/ && ($2 == "driver" || $2 == "logic") {print $1}' "$root/cells/CELLS")}"
rm -rf "$runs"; mkdir -p "$runs" "$(dirname "$report")"
half_div=$((2 * LINE_STEP_DIV)); half_rel=$(awk -v r="$LINE_RELTOL" 'BEGIN {printf "%.6g", r / 8}')
for s in set half; do
  mkdir -p "$runs/$s"; cp -r "$here" "$runs/$s/sim"
  for l in config char cells; do ln -s "$root/$l" "$runs/$s/$l"; done
done
sed -i -e "s/^LINE_STEP_DIV=.*/LINE_STEP_DIV=$half_div/" -e "s/^LINE_RELTOL=.*/LINE_RELTOL=$half_rel/" "$runs/half/sim/limits.env"
grep -qx "LINE_STEP_DIV=$half_div" "$runs/half/sim/limits.env" && grep -qx "LINE_RELTOL=$half_rel" "$runs/half/sim/limits.env" \
  || { echo "line_step: no LINE_STEP_DIV or LINE_RELTOL line in sim/limits.env" >&2; exit 2; }
corners="${LINE_STEP_CORNERS:-$(corner_list)}"   # LINE_STEP_CORNERS: some corners only
for s in half set; do for k in $corners; do for c in $cells; do echo "$s $k $c"; done; done; done > "$runs/jobs"
# sh -c words: $0 run folder, $1 build folder, then the job's setting, corner, cell
xargs -P "$(nproc)" -L 1 sh -c 'bash "$0/$2/sim/line_bench.sh" "$4" "$3" "$1/extract/$4/$4.rc.spice" "$0/$2/out/$4_$3.txt" > "$0/$2/$4_$3.log" 2>&1; \
  [ $? -le 1 ] || echo "$2 $3 $4: the bench did not run" >&2' "$runs" "$root/build" < "$runs/jobs" 2> "$runs/errors"
bad=0; [ -s "$runs/errors" ] && { cat "$runs/errors" >&2; bad=1; }
{
  echo "# The line bench's steps against half of them"
  echo
  echo "Written by \`$cmd\`: each cell on the line of config/line.env at"
  echo "each corner, steps at most 1/$LINE_STEP_DIV of the period and reltol $LINE_RELTOL (as set, sim/limits.env)"
  echo "against 1/$half_div and $half_rel. Peak: the greatest forward bias over every node (sim/fwd_verdict.sh);"
  echo "node: the largest change of any node's highest or lowest level. Limit on the peak: LINE_STEP_TOL_V = $LINE_STEP_TOL_V V."
  echo
  echo "| cell | corner | peak as set (V) | peak at half the step (V) | change (mV) | largest node change (mV) | verdict |"
  echo "|---|---|---|---|---|---|---|"
} > "$report"
for k in $corners; do for c in $cells; do
  a="$runs/set/out/${c}_$k.txt"; b="$runs/half/out/${c}_$k.txt"
  na="$runs/set/out/run/${c}_$k/nodes.txt"; nb="$runs/half/out/run/${c}_$k/nodes.txt"
  pa=$(awk '$1 == "fwd_bias_V" {print $2}' "$a" 2>/dev/null); pb=$(awk '$1 == "fwd_bias_V" {print $2}' "$b" 2>/dev/null)
  nd=$(awk 'function d(x, y) {return x > y ? x - y : y - x}
    FNR == NR {h[$2] = $3; l[$2] = $4; next} ($2 in h) {n++; if (d($3, h[$2]) > w) w = d($3, h[$2]); if (d($4, l[$2]) > w) w = d($4, l[$2])}
    END {if (n) printf "%.2f", w * 1e3}' "$na" "$nb" 2>/dev/null)
  if [ -z "$pa" ] || [ -z "$pb" ] || [ -z "$nd" ]; then
    echo "| $c | $k | ${pa:--} | ${pb:--} | - | - | no result |" >> "$report"; bad=1; continue
  fi
  v=$(step_judge "$pa" "$pb")
  echo "| $c | $k | $pa | $pb | ${v% *} | $nd | ${v#* } |" >> "$report"
  [ "${v#* }" = pass ] || bad=1
done; done
cat "$report"
exit $bad
