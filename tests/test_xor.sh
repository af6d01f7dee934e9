#!/usr/bin/env bash
# XOR against the kit (signoff/xor): no cell of ours equals a kit cell, and the check
# catches a kit cell renamed, traced into the lower row at a site offset, and mirrored into
# the upper row; a kit cell with one poly shape moved 10 nm is the control that must pass.
# The damaged GDS files are made here from the kit at test time and never committed.
# MAKE_ARGS (optional) points make at other cells, e.g. a stand-in while layouts are drawn.
set -u
. "$(dirname "$0")/lib.sh"

# 1. Our cells.
mk xor || miss "make xor failed: a cell equals a kit cell, or the check did not run"

build="$(mk print-BUILD)"
work="$build/tests/xor"; rm -rf "$work"; mkdir -p "$work"
"$PYTHON_EXE" "$root/tests/cases/xor/make_traced.py" "$KIT_STD_GDS" sg13g2_buf_4 "$work" || { echo "MISS: no test GDS"; exit 1; }

for case in renamed lower_row upper_row; do
  if bash "$root/signoff/xor/run_xor.sh" "$work/out" "$work/fl_$case.gds" > "$work/$case.log" 2>&1; then
    miss "kit cell $case not caught"
  elif ! grep -q '^verdict copy' "$work/out/fl_$case.txt" 2>/dev/null; then
    miss "$case: no copy verdict"
  else
    echo "caught: $case ($(grep -m1 '^equal' "$work/out/fl_$case.txt"))"
  fi
done
bash "$root/signoff/xor/run_xor.sh" "$work/out" "$work/fl_nudged.gds" > "$work/nudged.log" 2>&1 \
  || miss "control (poly moved 10 nm) flagged as a copy"

finish
