"""Compare two Liberty files figure by figure (liberty-parser).

    compare_lib.py <reference.lib> <candidate.lib>

Both must hold the same groups and attributes; each number may differ by 1 % of the larger
magnitude, or by 0.5 ps on time figures (delays, slews, transition limits, slew axes).
Strings must be equal. Prints every miss and exits 1 if there is one.
"""
import re
import sys

from liberty.parser import parse_liberty

REL = 0.01
ABS_NS = 0.0005  # 0.5 ps in the library's time unit (1 ns)
TIME_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "max_transition", "default_max_transition", "delay_template")
NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def values(v):
    """Attribute value -> list of floats, or a string when not numeric."""
    items = v if isinstance(v, list) else [v]
    parts = []
    for it in items:
        parts += [p.strip() for p in str(it).strip('"').split(",")]
    if parts and all(NUM.match(p) for p in parts):
        return [float(p) for p in parts]
    return " ".join(str(it).strip('"') for it in items)


def flatten(group, path, out):
    for a in group.attributes:
        key = path + "/" + a.name
        n = 0
        while "%s#%d" % (key, n) in out:   # repeated attributes (voltage_map ...)
            n += 1
        out["%s#%d" % (key, n)] = values(a.value)
    seen = {}
    for g in group.groups:
        name = "%s(%s)" % (g.group_name, ",".join(str(x).strip('"') for x in g.args))
        k = seen.get(name, 0)
        seen[name] = k + 1
        flatten(g, "%s/%s#%d" % (path, name, k), out)
    return out


def load(path):
    with open(path) as f:
        return flatten(parse_liberty(f.read()), "", {})


def main():
    ref, new = load(sys.argv[1]), load(sys.argv[2])
    misses = []
    for key in sorted(set(ref) | set(new)):
        if key not in ref or key not in new:
            misses.append("%s: only in %s" % (key, sys.argv[1] if key in ref else sys.argv[2]))
            continue
        a, b = ref[key], new[key]
        if isinstance(a, str) or isinstance(b, str):
            if a != b:
                misses.append("%s: %r != %r" % (key, a, b))
            continue
        if len(a) != len(b):
            misses.append("%s: %d figures != %d" % (key, len(a), len(b)))
            continue
        is_time = any(t in key for t in TIME_KEYS) and "index_2" not in key
        for k, (x, y) in enumerate(zip(a, b)):
            d = abs(x - y)
            if d <= REL * max(abs(x), abs(y)) or (is_time and d <= ABS_NS):
                continue
            misses.append("%s[%d]: %g != %g" % (key, k, x, y))
    for m in misses:
        print("MISS " + m)
    print("compare_lib: %d figures differ beyond 1 %% / 0.5 ps (%s vs %s)"
          % (len(misses), sys.argv[1], sys.argv[2]))
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
