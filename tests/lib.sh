# Common start of the tests: the repository root, the kit (stops with "nokit" without one),
# make in the root, and a count of misses that the test ends on with `finish`.
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
. "$root/config/kit.sh"
mk() { make -s -C "$root" ${MAKE_ARGS:-} "$@"; }
misses=0
miss() { echo "MISS: $*"; misses=$((misses+1)); }
finish() { echo "$(basename "$0" .sh): $misses misses"; [ "$misses" -eq 0 ]; }
