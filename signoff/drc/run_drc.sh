#!/usr/bin/env bash
# Run the kit's KLayout DRC (full deck, only density off) on one layout and write the number
# of result items to <run_dir>/count. Exit 1 unless that number is 0.
# Usage: run_drc.sh <gds> <topcell> <run_dir> [parts]
set -eu
. "$(dirname "$0")/../../config/kit.sh"
gds="$1"; top="$2"; dir="$3"; parts="${4:-1}"
rm -rf "$dir"; mkdir -p "$dir"
"$PYTHON_EXE" "$KIT_DRC" --path="$gds" --topcell="$top" --no_density --run_dir="$dir" --mp="$parts" \
    > "$dir/run_drc.out" 2>&1 || true
db="$dir/$(basename "$gds" .gds)_${top}_full.lyrdb"
if [ ! -f "$db" ]; then
  echo "DRC $top: no result database ($db)"; tail -5 "$dir/run_drc.out"; echo missing > "$dir/count"; exit 1
fi
n=$(grep -c "<item>" "$db" || true)
echo "$n" > "$dir/count"
echo "DRC $top: $n"
if [ "$n" -ne 0 ]; then
  # name the rules that fired, for the log
  grep -o "<category>[^<]*</category>" "$db" | sort | uniq -c | sort -rn | head -10
  exit 1
fi
