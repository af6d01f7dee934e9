#!/usr/bin/env bash
# The time report: where a run of the tests went, from the runner's times (build/tests/times.tsv:
# TEST START SECONDS), the make steps' (build/step_times.tsv: SECONDS EXIT WHAT, flow/step.sh)
# and, when given, the tool log of flow/time_tools.sh (TOOL START END EXIT PWD). Steps and tool
# runs are counted per kind (cell and corner names taken out) with their mean and total seconds,
# and each tool run is put in the test whose time it started in.
#   time_report.sh TIMES.tsv STEPS.tsv [TOOLS.log] > REPORT.md
set -u
times="$1"; steps="$2"; tools="${3:-}"
[ -s "$times" ] || { echo "time_report: no test times $times" >&2; exit 1; }
echo "## Tests"; echo
echo "| test | seconds |"; echo "|---|---|"
awk -F'\t' '{printf "| %s | %d |\n", $1, $3; s += $3} END {printf "| all | %d |\n", s}' "$times"
echo
if [ -s "$steps" ]; then
  echo "## Make steps (all runs of make, the tests' own included), by kind"; echo
  echo "| step | count | mean (s) | total (s) |"; echo "|---|---|---|---|"
  awk -F'\t' '{k = $3; gsub(/(fl|sg13g2)_[a-z0-9_]+/, "CELL", k); gsub(/ (typ|slow)( |$)/, " CORNER ", k); gsub(/ +$/, "", k)
    n[k]++; t[k] += $1} END {for (k in n) printf "%.1f\t%d\t%s\n", t[k], n[k], k}' "$steps" | sort -t$'\t' -k1,1gr | head -n 40 |
    awk -F'\t' '{printf "| %s | %d | %.1f | %.0f |\n", $3, $2, $1 / $2, $1}'
  echo
fi
if [ -n "$tools" ] && [ -s "$tools" ]; then
  echo "## Tool runs, by test"; echo
  echo "| test | tool | runs | mean (s) | total (s) |"; echo "|---|---|---|---|---|"
  awk -F'\t' 'FNR == NR {n++; name[n] = $1; t0[n] = $2; t1[n] = $2 + $3; next}
    {w = "(before the tests)"; for (i = 1; i <= n; i++) if ($2 >= t0[i] && $2 < t1[i] + 1) w = name[i]
     k = w "\t" $1; c[k]++; s[k] += $3 - $2}
    END {for (k in c) printf "%s\t%d\t%.1f\n", k, c[k], s[k]}' "$times" FS=' ' "$tools" | sort -t$'\t' -k4,4gr |
    awk -F'\t' '$4 >= 5 {printf "| %s | %s | %d | %.2f | %.0f |\n", $1, $2, $3, $4 / $3, $4}'
  echo
fi
