#!/usr/bin/env bash
# The verdict of the benches over every cell and corner (make sim): each result file named must
# end in "verdict pass" (sim/line_bench.sh, sim/tie_bench.sh); a missing file, one that failed
# or one that could not run (verdict error, or no verdict line) is a miss. Prints one line per
# miss and exits 1 on any.
#   sim_verdict.sh RESULT.txt ...
set -u
[ $# -gt 0 ] || { echo "sim_verdict: no result file named"; exit 1; }
bad=0
for f in "$@"; do
  v=$(awk '$1 == "verdict" {v = $2} END {print v}' "$f" 2>/dev/null)
  [ "$v" = pass ] || { echo "line bench: $f: ${v:-no verdict}$(grep -m 1 '^miss' "$f" 2>/dev/null | sed 's/^miss/ (/; s/$/)/')"; bad=1; }
done
exit $bad
