#!/usr/bin/env bash
# With PDK_ROOT pointing to an empty folder, every make sign-off target and every other test
# must fail and say "nokit" (DEVELOPERS.md). Passes when all of them do.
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
for target in kit cells lef drc lefcheck lvs extract sim xor rcline char resim block all; do
  check "make $target" make -C "$root" "$target"
done
for t in "$root"/tests/test_*.sh; do
  [ "$(basename "$t")" = test_nokit.sh ] && continue
  check "$(basename "$t")" bash "$t"
done
echo "test_nokit: $misses misses"
[ "$misses" -eq 0 ]
