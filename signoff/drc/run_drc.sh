#!/usr/bin/env bash
# Run the kit's KLayout DRC on one layout and write the number of result items to
# <run_dir>/count. Exit 1 unless a run completed and that number is 0.
# Usage: run_drc.sh <gds> <topcell> <run_dir> [parts] [deck]
# deck: full (default): the full deck, only density off (--no_density); antenna: the kit's
# antenna rules (--antenna_only, table 7.1 Ant.a..Ant.i, a deck of their own: parts do not apply).
# A run is complete only with a whole result database and no part that died: with --mp > 1,
# run_drc.py logs a part that died ("generated an exception") and still merges the other
# parts into a full database that may hold no item, and skips a part it cannot parse ("Error
# parsing"). KLayout at times crashes (signal 11) on leaving a part whose checks have
# finished; such a run is repeated, at most DRC_TRIES times in all, and a run that never
# completes is a failure, never a count. Each part runs
# DRC_THREADS threads (default 2: with one per core on an 8-core machine KLayout 0.30.8 crashed
# on leaving every try of the block's run; at 2 it did not, and CI has 2 cores).
set -eu
. "$(dirname "$0")/../../config/kit.sh"
gds="$1"; top="$2"; dir="$3"; parts="${4:-1}"; deck="${5:-full}"
tries="${DRC_TRIES:-3}"
case "$deck" in
  full)    what=DRC;     opts=(--no_density --mp="$parts") ;;
  antenna) what=antenna; opts=(--antenna_only) ;;
  *) echo "run_drc.sh: unknown deck '$deck' (full or antenna)"; exit 1 ;;
esac
rm -rf "$dir"; mkdir -p "$dir"
[ -s "$gds" ] || { echo "$what $top: no layout $gds"; exit 1; }
db="$dir/$(basename "$gds" .gds)_${top}_${deck}.lyrdb"
complete=0
for try in $(seq 1 "$tries"); do
  rm -rf "$dir/run"; mkdir -p "$dir/run"
  rc=0
  "$PYTHON_EXE" "$KIT_DRC" --path="$gds" --topcell="$top" "${opts[@]}" --run_dir="$dir/run" --density_thr="${DRC_THREADS:-2}" \
      > "$dir/run_drc.out" 2>&1 || rc=$?
  cp "$dir/run_drc.out" "$dir/run_drc.try$try.out"
  part_db="$dir/run/$(basename "$db")"
  if [ -f "$part_db" ] && grep -q '</report-database>' "$part_db" \
     && ! grep -qE 'generated an exception|Error parsing|Traceback' "$dir/run_drc.out"; then
    complete=1; break
  fi
  echo "$what $top: run $try of $tries incomplete (run_drc.py exit $rc):"
  grep -E 'generated an exception|returned non-zero|Error' "$dir/run_drc.out" | cut -c1-200 | head -3
done
[ "$complete" = 1 ] || { echo "$what $top: no complete run in $tries tries"; exit 1; }
mv "$dir"/run/* "$dir"/; rmdir "$dir/run"
# The report is read whole, never counted by its lines: it must parse, list its rules (the
# antenna deck each of Ant.a..Ant.i), and hold only items of a listed rule; else no count.
n=$("$PYTHON_EXE" - "$db" "$deck" <<'PY'
import sys, xml.etree.ElementTree as ET
db, deck = sys.argv[1], sys.argv[2]
try:
    root = ET.parse(db).getroot()
except (ET.ParseError, OSError) as e:
    sys.exit(f"unreadable report: {e}")
cats, items = root.find("categories"), root.find("items")
if root.tag != "report-database" or cats is None or items is None:
    sys.exit("no categories or items section")
names = {c.findtext("name") for c in cats.iter("category")} - {None}
if not names:
    sys.exit("the report lists no rule")
if deck == "antenna":
    lost = sorted({f"Ant.{r}" for r in "abcdefghi"} - {n.split("_")[0] for n in names})
    if lost:
        sys.exit(f"antenna rules missing from the report: {' '.join(lost)}")
n = 0
for it in items:
    cat = (it.findtext("category") or "").strip("'")
    if it.tag != "item" or cat not in names:
        sys.exit(f"an entry that is no item of a listed rule: <{it.tag}> '{cat}'")
    n += 1
print(n)
PY
) || { echo "$what $top: report $db not read, no count"; exit 1; }
if [ "$n" -eq 0 ] && [ "$rc" -ne 0 ]; then
  echo "$what $top: 0 items but run_drc.py exited $rc"; tail -5 "$dir/run_drc.out"; exit 1
fi
echo "$n" > "$dir/count"
echo "$what $top: $n"
if [ "$n" -ne 0 ]; then
  # name the rules that fired, for the log
  grep -o "<category>[^<]*</category>" "$db" | sort | uniq -c | sort -rn | head -10
  exit 1
fi
