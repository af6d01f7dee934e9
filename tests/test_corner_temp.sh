#!/usr/bin/env bash
# The slow corner's temperature (SLOW_TEMP in config/corners.env) must be the slowest of
# TEMP_MIN, 27 C and TEMP_MAX for every driver at SLOW_MODEL and SLOW_VDD, driving the line.
# Near threshold the delay falls with temperature, so today that is the cold end; if a later
# supply window moves SLOW_VDD, this test says when the slow corner must move with it.
# The decision (slowest_ok) is also fed bench results written for the test: each other temperature slower
# than SLOW_TEMP by 1 ps (on either edge), or a delay missing, must fail; SLOW_TEMP slower by
# 1 ps, or level, passes; SLOW_TEMP's worst edge the rise or the fall, the temperatures listed
# in either order.
set -u
. "$(dirname "$0")/lib.sh"

# slowest_ok SLOW T1 FILE1 T2 FILE2 ...: the worst far-end delay (rise or fall) of each line bench
# result; passes when the one at SLOW is at least as large as every other. Prints the worst.
slowest_ok() {
  local slow="$1"; shift
  while [ $# -ge 2 ]; do
    awk -v T="$1" '$1=="d_far_inrise_s" || $1=="d_far_infall_s" {n++; if ($2 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) bad=1; else if ($2+0 > m) m=$2+0}
                   END {print T, (n==2 && !bad) ? m : "none"}' "$2"
    shift 2
  done | awk -v s="$slow" '{d[$1]=$2; if ($2=="none") bad=1} END {
           if (!(s in d) || bad) {print "slowest: a delay is missing"; exit 1}
           for (t in d) if (d[t]+0 > d[s]+0) {printf "slowest: %s C (%g s) is slower than %s C (%g s)\n", t, d[t], s, d[s]; exit 1}
           printf "slowest: %s C (%g s)\n", s, d[s]}'
}

mk extract || miss "make extract failed"
build="$(mk print-BUILD)"
work="$build/tests/corner_temp"; rm -rf "$work"; mkdir -p "$work"

# 1. The decision on results written for the test: NAME EXPECT then the rise/fall delays (ns)
#    at TEMP_MIN, 27, TEMP_MAX. SLOW_TEMP's worst edge is the rise in one set, the fall in the
#    other; each case is judged with the temperatures in that order and reversed (the slowest
#    first and last). Copies of slowest_ok with a deliberate test bug (tests/cases/corner_temp/
#    *.sed: the least edge taken for the worst, the fastest temperature for the slowest) must
#    get a case wrong.
temps=("$TEMP_MIN" 27 "$TEMP_MAX")
# decide FUNC: judges every case with FUNC, prints "ok"/"MISS" lines
decide() {
  local name expect d1r d1f d2r d2f d3r d3f T k r f args order got out
  while read -r name expect d1r d1f d2r d2f d3r d3f; do
    args=(); k=0
    for T in "${temps[@]}"; do
      r="d$((k+1))r"; f="d$((k+1))f"
      awk -v r="${!r}" -v f="${!f}" 'BEGIN {print "d_far_inrise_s", (r=="nan") ? r : r*1e-9; print "d_far_infall_s", (f=="nan") ? f : f*1e-9}' \
        > "$work/case_${name}_T$T.txt"
      args+=("$T" "$work/case_${name}_T$T.txt"); k=$((k+1))
    done
    for order in up down; do
      [ $order = down ] && args=("${args[4]}" "${args[5]}" "${args[2]}" "${args[3]}" "${args[0]}" "${args[1]}")
      if out=$("$1" "$SLOW_TEMP" "${args[@]}"); then got=pass; else got=fail; fi
      [ "$got" = "$expect" ] && echo "ok: decision $name ($order): $got ($out)" || echo "MISS decision $name ($order) should $expect, did $got ($out)"
    done
  done < <(awk -v s="$SLOW_TEMP" -v lo="$TEMP_MIN" -v hi="$TEMP_MAX" 'BEGIN {
    # delays (ns) at lo, 27, hi; the slow one (s) is 10.000 ns on one edge, 9.5 on the other;
    # the others move around it
    w["lo"] = (s == lo); w["27"] = (s == 27); w["hi"] = (s == hi)
    if (w["lo"] + w["27"] + w["hi"] != 1) { print "SLOW_TEMP_is_not_TEMP_MIN_27_or_TEMP_MAX never 0 0 0 0 0 0"; exit }
    split("lo 27 hi", k, " ")
    n = split("past_rise:fail:10.001:9 past_fall:fail:9:10.001 inside:pass:9.999:9.999 level:pass:10:10 missing:fail:nan:9", cs, " ")
    split("rise fall", edge, " "); split("10 9.5:9.5 10", sl, ":")
    for (e = 1; e <= 2; e++)                                        # the slow one worst on rise, on fall
      for (o = 1; o <= 3; o++) if (!w[k[o]])                        # each other temperature
        for (i = 1; i <= n; i++) { split(cs[i], f, ":"); line = f[1] "_" k[o] "_slow" edge[e] " " f[2]
          for (c = 1; c <= 3; c++) line = line " " (w[k[c]] ? sl[e] : (c == o ? f[3] " " f[4] : "5 5"))
          print line } }')
}
decide slowest_ok > "$work/decide.txt"
cat "$work/decide.txt"
while read -r line; do miss "${line#MISS }"; done < <(grep '^MISS' "$work/decide.txt")
[ "$(grep -c '^ok: decision' "$work/decide.txt")" -ge 40 ] || miss "fewer than 40 decisions judged"
for bug in "$root"/tests/cases/corner_temp/*.sed; do
  eval "$(sed -n '/^slowest_ok() {$/,/^}$/p' "${BASH_SOURCE[0]}" | sed -f "$bug" | sed '1s/^slowest_ok()/slowest_bug()/')"
  declare -f slowest_bug | cmp -s - <(declare -f slowest_ok | sed '1s/^slowest_ok/slowest_bug/') && { miss "$(basename "$bug") changed nothing"; continue; }
  wrong=$(decide slowest_bug | grep -m1 '^MISS')
  [ -n "$wrong" ] && echo "caught: slowest_ok with $(basename "$bug" .sed): ${wrong#MISS }" || miss "slowest_ok with $(basename "$bug" .sed) got every decision right"
done

# 2. The real benches at SLOW_MODEL / SLOW_VDD, at each temperature; the cells side by side
#    (tests/lib.sh par_each), each bench in its own run folder. par_each's own check first: an
#    item that ends without its count of misses is a miss.
crash() { [ "$1" = b ] && exit 3; echo "item $1"; }
got=$(misses=0; par_each crash a b c > "$work/par_each.txt"; echo "$(grep -c '^item [ac]$\|^MISS: crash b ended' "$work/par_each.txt") lines, $misses misses")
[ "$got" = "3 lines, 1 misses" ] && echo "ok: par_each counts an item that crashed as a miss" || miss "par_each on a crashing item: $got"
temp_cell() {
  local cell="$1" T out args=() r
  for T in "${temps[@]}"; do
    out="$work/${cell}_T$T.txt"
    BENCH_TEMP="$T" bash "$root/sim/line_bench.sh" "$cell" slow "$build/extract/$cell/$cell.rc.spice" "$out" > /dev/null 2>&1 \
      || { miss "$cell at $T C: bench failed ($out)"; continue; }
    echo "$cell slow corner at $T C: worst far-end delay $(awk '$1 ~ /^d_far_in/ {if ($2>m) m=$2} END {print m}' "$out") s"
    args+=("$T" "$out")
  done
  r=$(slowest_ok "$SLOW_TEMP" "${args[@]}") && echo "ok: $cell $r" \
    || miss "$cell: $r; corners.env says SLOW_TEMP=$SLOW_TEMP"
}
par_each temp_cell $(mk print-TIMED)
finish
