"""The kit anchor's judge: the project's characterisation of kit cells (kitref/anchor_char.sh)
held to the kit's own Liberty, point by point, table type by table type.

    anchor_judge.py KIT_LIB LIMITS_ENV CELL=OUR_LIB [CELL=OUR_LIB ...]

Deviation of a point = (ours - kit) / kit, in %. Per cell and table type (cell_rise, cell_fall,
rise_transition, fall_transition, rise_power, fall_power, and power_sum: rise_power +
fall_power at each point) it writes the median, the greatest deviation over (the most positive)
and the greatest under (the most negative) with the index point (slew ns, load pF) where each
sits; per cell the pin capacitances and the leakage as one deviation each. Each is judged with
the limits of LIMITS_ENV (config/kit_anchor.env): ANCHOR_<TYPE>_MEDIAN_PCT=lo,hi holds the
median, ANCHOR_<TYPE>_POINT_PCT=lo,hi every point (the greatest under >= lo, the greatest over
<= hi). A line a figure: "fig CELL TYPE median|over|under|value DEV_PCT SLEW LOAD lo hi ok|MISS",
then "anchor: N misses". Exit 0 with none, 1 with misses, 2 when it cannot judge (a file, cell,
table, axis or limit missing or unread: never a pass).
As a module (tests/cases/kit_anchor/run_cases.py: many cases, the files parsed once):
read_tables, judge on parsed tables, report; Cannot where the command line exits 2.
"""
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "config"))
from envfile import read_env  # noqa: E402
from kit_lib import kit_cell, tables  # noqa: E402
from liberty.parser import parse_liberty  # noqa: E402

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SCALARS = ("rise_capacitance", "fall_capacitance", "cell_leakage_power")


class Cannot(Exception):
    """The judge cannot judge (the command line: "anchor: cannot judge: ...", exit 2)."""


def limit(env, key):
    v = env.get(key)
    try:
        lo, hi = (float(x) for x in v.split(","))
    except (AttributeError, ValueError):
        raise Cannot("limit %s missing or not 'lo,hi' in the limits file" % key)
    if not lo < hi:
        raise Cannot("limit %s: lo %g not below hi %g" % (key, lo, hi))
    return lo, hi


def dev(o, k, what):
    if k == 0:
        raise Cannot("%s: the kit's figure is 0" % what)
    return (o - k) / abs(k) * 100.0


def read_tables(cell, path, kit=False):
    """kit_lib.tables of CELL in the Liberty file PATH (kit: the kit's, its cell cut out)."""
    try:
        if kit:
            return tables(kit_cell(path, cell), cell)
        with open(path) as f:
            return tables(parse_liberty(f.read()), cell)
    except Exception as e:  # an unparsable file or a cell or group missing
        raise Cannot("%s: %s: %s" % (cell, type(e).__name__, e))


def judge(env, cells):
    """(lines, misses) of every (CELL, kit tables, our tables, KIT_LIB, OUR_LIB) of cells, in
    order (the names for messages only); Cannot at the first figure it cannot judge."""
    misses = 0
    lines = []

    def fig(cell, typ, what, d, where, lo, hi):
        nonlocal misses
        ok = lo <= d <= hi
        misses += not ok
        s, l = where if where else ("-", "-")
        lines.append("fig %s %s %s %+.2f %s %s %g %g %s" % (cell, typ, what, d, s, l, lo, hi, "ok" if ok else "MISS"))

    for cell, k, o, kit_lib, ours in cells:
        sums = {}
        for t in TABLES + ("power_sum",):
            if t == "power_sum":
                if "rise_power" not in sums or "fall_power" not in sums:
                    raise Cannot("%s: no power tables to sum" % cell)
                (ks, kl, kv), (_, _, kv2) = sums["rise_power"][0], sums["fall_power"][0]
                (_, _, ov), (_, _, ov2) = sums["rise_power"][1], sums["fall_power"][1]
                kv = [[a + b for a, b in zip(r, r2)] for r, r2 in zip(kv, kv2)]
                ov = [[a + b for a, b in zip(r, r2)] for r, r2 in zip(ov, ov2)]
            else:
                if t not in o or t not in k:
                    raise Cannot("%s: no %s table in %s" % (cell, t, ours if t not in o else kit_lib))
                (ks, kl, kv), (os_, ol, ov) = k[t], o[t]
                sums[t] = (k[t], o[t])
                if len(ks) != len(os_) or len(kl) != len(ol) or \
                        any(abs(a - b) > 1e-9 * max(1, abs(a)) for a, b in zip(ks + kl, os_ + ol)):
                    raise Cannot("%s %s: axes differ from the kit's" % (cell, t))
            if len(kv) != len(ks) or len(ov) != len(ks) or any(len(r) != len(kl) for r in kv + ov):
                raise Cannot("%s %s: values do not fill the %dx%d table" % (cell, t, len(ks), len(kl)))
            pts = [(dev(ov[i][j], kv[i][j], "%s %s (%d,%d)" % (cell, t, i, j)), ks[i], kl[j])
                   for i in range(len(ks)) for j in range(len(kl))]
            key = "ANCHOR_%s" % t.upper()
            lo, hi = limit(env, key + "_MEDIAN_PCT")
            fig(cell, t, "median", statistics.median(p[0] for p in pts), None, lo, hi)
            lo, hi = limit(env, key + "_POINT_PCT")
            over = max(pts, key=lambda p: p[0])
            under = min(pts, key=lambda p: p[0])
            fig(cell, t, "over", over[0], ("%g" % over[1], "%g" % over[2]), lo, hi)
            fig(cell, t, "under", under[0], ("%g" % under[1], "%g" % under[2]), lo, hi)
        for t in SCALARS:
            if t not in o or t not in k:
                raise Cannot("%s: no %s" % (cell, t))
            lo, hi = limit(env, "ANCHOR_%s_PCT" % t.upper())
            fig(cell, t, "value", dev(o[t], k[t], "%s %s" % (cell, t)), None, lo, hi)
    return lines, misses


def report(lines, misses):
    """Prints the lines and the count; the exit code."""
    for line in lines:
        print(line)
    print("anchor: %d misses" % misses)
    return 1 if misses else 0


def cannot(msg):
    print("anchor: cannot judge: " + msg)
    return 2


def main():
    if len(sys.argv) < 4:
        return cannot("usage: anchor_judge.py KIT_LIB LIMITS_ENV CELL=OUR_LIB ...")
    kit_lib, lim_path = sys.argv[1:3]
    for p in (kit_lib, lim_path):
        if not os.path.isfile(p):
            return cannot("no file %s" % p)
    env = read_env(lim_path)

    def cells():  # each read as judge comes to it: the first fault stops it, as before
        for arg in sys.argv[3:]:
            if "=" not in arg:
                raise Cannot("argument %s is not CELL=LIB" % arg)
            cell, ours = arg.split("=", 1)
            if not os.path.isfile(ours):
                raise Cannot("no file %s" % ours)
            o = read_tables(cell, ours)
            yield cell, read_tables(cell, kit_lib, kit=True), o, kit_lib, ours
    try:
        return report(*judge(env, cells()))
    except Cannot as e:
        return cannot(str(e))


if __name__ == "__main__":
    sys.exit(main())
