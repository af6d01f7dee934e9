# Sourced, not run. in_edge_s prints the input edge (0 to 100 %, in seconds) of the line bench
# and the state study: the least input slew of the Liberty's axes (SLEW_TYP and SLEW_SLOW of
# char/char.env, ns, measured between 20 and 80 % as the Liberty states) over 0.6, the fastest
# input the library's tables allow, so that the spikes such an edge couples onto the cell's
# nodes are seen (sim/line_bench.sh: forward bias).
in_edge_s() {
  awk -F= '$1 == "SLEW_TYP" || $1 == "SLEW_SLOW" {n = split($2, s, ","); for (i = 1; i <= n; i++) if (m == "" || s[i] + 0 < m) m = s[i] + 0}
           END {if (m == "" || m <= 0) exit 1; printf "%.6g\n", m * 1e-9 / 0.6}' \
    "$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)/char/char.env"
}
