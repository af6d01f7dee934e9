#!/usr/bin/env bash
# README's mission table and GAPS.md held to each other, to config/ and to the tree.
#   mission_check.sh README GAPS ROOT     prints "MISS: ..." per fault, exits 1 on any
# README: the first table after "## The mission and its state", columns item | kind | state |
#   made by | checked by; state is "built" or "not built"; a built row names a make target or a
#   file that exists under "made by" and tests that exist (tests/test_*.sh, or .ci/run) under
#   "checked by".
# GAPS.md: the first table after "## Not built" (item | what is missing) and the first after
#   "## Figures not met" (figure | measured | target | run). Every "not built" item of README has
#   exactly one row of that name, and every row names such an item. A figure row's target reads
#   "KEY = VALUE (config/FILE)", with KEY=VALUE a line of that file, and its run names a make
#   target (`make T`) or a test (test_X) that exists. "## Listed misses" (case | test | measured |
#   why it stays): each row names a test that exists, what it measured and why it stays.
# A missing file, a missing section, a table without rows or a row with the wrong number of
# cells is a miss: nothing here is skipped.
set -u
readme="$1"; gaps="$2"; root="$3"
bad=0
miss() { echo "MISS: $*"; bad=1; }
[ -s "$readme" ] || { echo "MISS: no README at $readme"; exit 1; }
[ -s "$gaps" ] || { echo "MISS: no GAPS.md at $gaps"; exit 1; }

# table FILE HEADING NCOLS: the rows of the first table after the line "HEADING", each row's
# cells trimmed and joined by a tab; prints "BAD <line>" for a row of another width, "NONE" when
# the heading or the table is missing. The header row and the |---| row are not printed.
table() {
  awk -v h="$2" -v n="$3" '
    $0 == h { on = 1; next }
    on && /^## / && !intable { exit }
    on && /^\|/ { intable = 1; rows++
      if (rows <= 2) next
      line = $0; sub(/^\|/, "", line)
      if (line !~ /\|[ \t]*$/) { print "BAD " $0; next }
      sub(/\|[ \t]*$/, "", line)
      k = split(line, c, "|")
      if (k != n) { print "BAD " $0; next }
      out = ""
      for (i = 1; i <= k; i++) { gsub(/^[ \t]+|[ \t]+$/, "", c[i]); out = out (i > 1 ? "\t" : "") c[i] }
      print out; got++; next }
    on && intable { exit }
    END { if (!got) print "NONE" }' "$1"
}

# make_target_ok T: T is a rule or .PHONY target of the project's make files
make_target_ok() {
  grep -q -E "^$1:|^\.PHONY:.*[ ]$1( |$)" "$root/Makefile" "$root"/*/*.mk "$root"/*/*/*.mk 2>/dev/null
}
# runs_ok TEXT: every `make T` in TEXT is a target, every test_X a test, every path a file
runs_ok() {
  local t ok=1 any=0
  for t in $(grep -o -E '`make [a-z][a-z0-9-]*' <<< "$1" | awk '{print $2}'); do
    any=1; make_target_ok "$t" || { echo "no make target '$t'"; ok=0; }
  done
  for t in $(grep -o -E '(^|[ ,(])test_[a-z_]+' <<< "$1" | grep -o -E 'test_[a-z_]+'); do
    any=1; [ -f "$root/tests/$t.sh" ] || { echo "no test $t"; ok=0; }
  done
  for t in $(grep -o -E '(tests|studies|sim|char|verify|signoff|layout|block|config|reports)/[A-Za-z0-9_./-]+' <<< "$1"); do
    any=1; t="${t%.}"; [ -e "$root/$t" ] || { echo "no file $t"; ok=0; }
  done
  grep -q -F '.ci/run' <<< "$1" && any=1
  [ $any = 1 ] || { echo "names no make target, test or file"; ok=0; }
  [ $ok = 1 ]
}

# 1. README's mission table
mission="$(table "$readme" "## The mission and its state" 5)"
[ "$mission" = NONE ] && miss "README: no mission table under '## The mission and its state'"
notbuilt=""
declare -A seen=()
while IFS=$'\t' read -r item kind state made checked; do
  case "$item" in BAD\ *) miss "README: a mission row without 5 cells: ${item#BAD }"; continue ;; NONE) continue ;; esac
  [ -n "$item" ] || { miss "README: a mission row without an item"; continue; }
  [ -z "${seen[$item]:-}" ] || miss "README: item '$item' twice"
  seen[$item]=1
  for k in ${kind//,/ }; do
    case "$k" in cell|view|study|fault|ci|next|release) ;; *) miss "README: '$item' has kind '$kind'" ;; esac
  done
  case "$state" in
    built)
      if ! why=$(runs_ok "$made"); then miss "README: built '$item' made by '$made': $why"; fi
      if ! why=$(runs_ok "$checked"); then miss "README: built '$item' checked by '$checked': $why"; fi ;;
    "not built") notbuilt+="$item"$'\n' ;;
    *) miss "README: '$item' has state '$state' (built or not built)" ;;
  esac
done <<< "$mission"

# 2. GAPS.md: not built
rows="$(table "$gaps" "## Not built" 2)"
gapitems=""
if [ "$rows" = NONE ]; then
  [ -n "$notbuilt" ] && miss "GAPS.md: no table under '## Not built'"
else
  while IFS=$'\t' read -r item what; do
    case "$item" in BAD\ *) miss "GAPS.md: a 'Not built' row without 2 cells: ${item#BAD }"; continue ;; esac
    gapitems+="$item"$'\n'
    grep -qxF -- "$item" <<< "$notbuilt" || miss "GAPS.md: '$item' is no 'not built' item of README's mission table"
    case "$what" in ""|-) miss "GAPS.md: '$item' does not say what is missing" ;; esac
  done <<< "$rows"
fi
while IFS= read -r item; do
  [ -n "$item" ] || continue
  n=$(grep -cxF -- "$item" <<< "$gapitems")
  [ "$n" = 1 ] || miss "README: not built '$item' has $n GAPS.md rows (1 wanted)"
done <<< "$notbuilt"

# 3. GAPS.md: figures not met
rows="$(table "$gaps" "## Figures not met" 4)"
grep -qx '## Figures not met' "$gaps" || miss "GAPS.md: no section '## Figures not met'"
if [ "$rows" != NONE ]; then
  while IFS=$'\t' read -r fig measured target run; do
    case "$fig" in BAD\ *) miss "GAPS.md: a 'Figures not met' row without 4 cells: ${fig#BAD }"; continue ;; esac
    [ -n "$fig" ] && [ -n "$measured" ] && [ "$measured" != - ] || miss "GAPS.md: figure row '$fig' without a measured value"
    if [[ "$target" =~ ^([A-Z][A-Z0-9_]*)\ =\ ([^ ]+)\ \((config/[a-z_]+\.env)\)$ ]]; then
      k="${BASH_REMATCH[1]}"; v="${BASH_REMATCH[2]}"; f="${BASH_REMATCH[3]}"
      grep -qx -- "$k=$v" "$root/$f" 2>/dev/null || miss "GAPS.md: '$fig': $f has no line $k=$v"
    else
      miss "GAPS.md: '$fig': target '$target' is not 'KEY = VALUE (config/FILE.env)'"
    fi
    why=$(runs_ok "$run") || miss "GAPS.md: '$fig': run '$run': $why"
  done <<< "$rows"
fi

# 4. GAPS.md: listed misses (a section and its header are required; rows may be none)
grep -qx '## Listed misses' "$gaps" || miss "GAPS.md: no section '## Listed misses'"
rows="$(table "$gaps" "## Listed misses" 4)"
if [ "$rows" != NONE ]; then
  while IFS=$'\t' read -r case test measured why; do
    case "$case" in BAD\ *) miss "GAPS.md: a 'Listed misses' row without 4 cells: ${case#BAD }"; continue ;; esac
    [[ "$test" =~ ^test_[a-z_]+$ ]] && [ -f "$root/tests/$test.sh" ] || miss "GAPS.md: listed miss '$case' names no test ('$test')"
    [ -n "$measured" ] && [ "$measured" != - ] && [ -n "$why" ] && [ "$why" != - ] \
      || miss "GAPS.md: listed miss '$case' without what was measured and why it stays"
  done <<< "$rows"
fi
[ $bad = 0 ]
