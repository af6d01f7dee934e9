#!/usr/bin/env bash
# With PDK_ROOT pointing to an empty folder, every make sign-off target and every other test
# must fail and say "nokit" (a check with no kit must fail, never pass or skip). Passes when all of them do.
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
empty="$(mktemp -d)"; trap 'rm -rf "$empty"' EXIT
misses=0
check() {  # label command...
  local out rc
  out="$(PDK_ROOT="$empty" "${@:2}" 2>&1 < /dev/null)"; rc=$?
  if [ $rc -eq 0 ]; then echo "MISS: $1 exited 0 without a kit"; misses=$((misses+1))
  elif ! grep -q nokit <<< "$out"; then echo "MISS: $1 failed ($rc) without saying nokit"; misses=$((misses+1))
  else echo "ok: $1 ($rc, nokit)"; fi
}
for target in kit cells lef drc drc-alone lefcheck lvs extract sim xor rcline char resim block contacts cdl-lvs all; do
  check "make $target" make -C "$root" "$target"
done
# PDK_ROOT set but empty is no kit either (never the default path).
out="$(PDK_ROOT= make -C "$root" all 2>&1 < /dev/null)" && { echo "MISS: make all passed with PDK_ROOT empty"; misses=$((misses+1)); }
grep -q nokit <<< "$out" && echo "ok: PDK_ROOT empty: nokit" || { echo "MISS: PDK_ROOT empty without nokit"; misses=$((misses+1)); }
out="$(PDK_ROOT= bash "$root/sim/line_bench.sh" x typ x x 2>&1 < /dev/null)" && { echo "MISS: a script passed with PDK_ROOT empty"; misses=$((misses+1)); }
grep -q nokit <<< "$out" && echo "ok: PDK_ROOT empty: scripts say nokit" || { echo "MISS: script with PDK_ROOT empty without nokit"; misses=$((misses+1)); }
for t in "$root"/tests/test_*.sh; do
  [ "$(basename "$t")" = test_nokit.sh ] && continue
  check "$(basename "$t")" bash "$t"
done
echo "test_nokit: $misses misses"
[ "$misses" -eq 0 ]
