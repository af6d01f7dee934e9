#!/usr/bin/env bash
# Run the kit's KLayout DRC (full deck, only density off) on one layout and write the number
# of result items to <run_dir>/count. Exit 1 unless a run completed and that number is 0.
# Usage: run_drc.sh <gds> <topcell> <run_dir> [parts]
# A run is complete only with a whole result database and no part that died: with --mp > 1,
# run_drc.py logs a part that died ("generated an exception") and still merges the other
# parts into a full database that may hold no item. KLayout at times crashes (signal 11) on
# leaving a part whose checks have finished; such a run is repeated, at most DRC_TRIES times
# in all, and a run that never completes is a failure, never a count. Each part runs
# DRC_THREADS threads (default 2: with one per core on an 8-core machine KLayout 0.30.8 crashed
# on leaving every try of the block's run; at 2 it did not, and CI has 2 cores).
set -eu
. "$(dirname "$0")/../../config/kit.sh"
gds="$1"; top="$2"; dir="$3"; parts="${4:-1}"
tries="${DRC_TRIES:-3}"
rm -rf "$dir"; mkdir -p "$dir"
db="$dir/$(basename "$gds" .gds)_${top}_full.lyrdb"
complete=0
for try in $(seq 1 "$tries"); do
  rm -rf "$dir/run"; mkdir -p "$dir/run"
  rc=0
  "$PYTHON_EXE" "$KIT_DRC" --path="$gds" --topcell="$top" --no_density --run_dir="$dir/run" --mp="$parts" --density_thr="${DRC_THREADS:-2}" \
      > "$dir/run_drc.out" 2>&1 || rc=$?
  cp "$dir/run_drc.out" "$dir/run_drc.try$try.out"
  part_db="$dir/run/$(basename "$db")"
  if [ -f "$part_db" ] && grep -q '</report-database>' "$part_db" \
     && ! grep -qE 'generated an exception|Traceback' "$dir/run_drc.out"; then
    complete=1; break
  fi
  echo "DRC $top: run $try of $tries incomplete (run_drc.py exit $rc):"
  grep -E 'generated an exception|returned non-zero|Error' "$dir/run_drc.out" | cut -c1-200 | head -3
done
[ "$complete" = 1 ] || { echo "DRC $top: no complete run in $tries tries"; exit 1; }
mv "$dir"/run/* "$dir"/; rmdir "$dir/run"
n=$(grep -c "<item>" "$db" || true)
if [ "$n" -eq 0 ] && [ "$rc" -ne 0 ]; then
  echo "DRC $top: 0 items but run_drc.py exited $rc"; tail -5 "$dir/run_drc.out"; exit 1
fi
echo "$n" > "$dir/count"
echo "DRC $top: $n"
if [ "$n" -ne 0 ]; then
  # name the rules that fired, for the log
  grep -o "<category>[^<]*</category>" "$db" | sort | uniq -c | sort -rn | head -10
  exit 1
fi
