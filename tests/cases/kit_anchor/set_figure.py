"""Edge cases of the kit anchor (tests/test_kit_anchor.sh): a copy of one of the project's
one-cell Liberty files of a kit cell (kitref/anchor_char.sh's) with figures set to stated
deviations from the kit's own Liberty, so the judge (kitref/anchor_judge.py) sees exactly them.

    set_figure.py KIT_LIB OUR_LIB CELL OUT TYPE MODE [ARGS]
      TYPE: a table (cell_rise ... fall_power) or a figure (rise_capacitance, fall_capacitance,
            cell_leakage_power); power_sum sets rise_power (over, a positive D) or fall_power
            (under) at one point so that their sum deviates by D, the other edge as it is.
      MODE all D        every point of TYPE at kit x (1 + D/100)
           point I J D  point (I, J) of TYPE at kit x (1 + D/100), the rest as they are
           split N D1 D2  the first N points (row by row) at D1, the others at D2
           value D      the figure at kit x (1 + D/100)
The file is edited as text (make_lib.py's layout: one table row a line), every other byte kept.
As a module (run_cases.py): set_figure on the kit's tables and the file's text; Failed.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "kitref"))
from kit_lib import kit_cell, tables  # noqa: E402
from liberty.parser import parse_liberty  # noqa: E402


class Failed(Exception):
    """No such table, figure or mode (the command line: "set_figure: ...", exit 1)."""


def table_rows(lines, cell, typ):
    """Line numbers of the value rows of TYPE's table in CELL."""
    on, t, rows = False, False, []
    for n, line in enumerate(lines):
        if line.strip() == "cell (%s) {" % cell:
            on = True
        elif on and line.startswith("  cell ("):
            break
        if on and line.strip().startswith(typ + " ("):
            t = True
        elif t and line.strip().startswith('"'):
            rows.append(n)
        elif t and rows and line.strip() == ");":
            return rows
    raise Failed("no table %s of %s" % (typ, cell))


def set_figure(k, text, cell, typ, mode, args, o=None):
    """TEXT (a Liberty file's) with CELL's TYPE set by MODE and ARGS (the command line's, as
    numbers) against the kit's tables K (kit_lib.tables); o: TEXT's tables, when parsed already."""
    if o is None:
        o = tables(parse_liberty(text), cell)
    lines = text.split("\n")
    if mode == "value":
        d, = args
        pat = re.compile(r"^(\s*%s : )[^;]*;" % typ)
        on, done = False, False
        for n, line in enumerate(lines):
            on = on or line.strip() == "cell (%s) {" % cell
            if on and pat.match(line):
                lines[n] = pat.sub(lambda m: "%s%.9g;" % (m.group(1), k[typ] * (1 + d / 100)), line)
                done = True
                break
        if not done:
            raise Failed("no %s in %s" % (typ, cell))
    else:
        if typ == "power_sum":
            i, j, d = int(args[0]), int(args[1]), args[2]
            edge, other = ("rise_power", "fall_power") if d > 0 else ("fall_power", "rise_power")
            want = (1 + d / 100) * (k["rise_power"][2][i][j] + k["fall_power"][2][i][j]) - o[other][2][i][j]
            vals = [list(r) for r in o[edge][2]]
            vals[i][j] = want
            typ = edge
        else:
            kv = k[typ][2]
            vals = [list(r) for r in o[typ][2]]
            if mode == "all":
                d, = args
                vals = [[x * (1 + d / 100) for x in r] for r in kv]
            elif mode == "split":
                nfirst, d1, d2 = int(args[0]), args[1], args[2]
                w = len(kv[0])
                vals = [[x * (1 + (d1 if a * w + b < nfirst else d2) / 100) for b, x in enumerate(r)]
                        for a, r in enumerate(kv)]
            elif mode == "point":
                i, j, d = int(args[0]), int(args[1]), args[2]
                vals[i][j] = kv[i][j] * (1 + d / 100)
            else:
                raise Failed("mode %s?" % mode)
        for n, r in zip(table_rows(lines, cell, typ), vals):
            end = ", \\" if lines[n].rstrip().endswith(", \\") else " \\"
            lines[n] = lines[n][:lines[n].index('"')] + '"%s"%s' % (", ".join("%.9g" % x for x in r), end)
    return "\n".join(lines)


def main():
    klib, ours, cell, out, typ, mode = sys.argv[1:7]
    args = [float(a) for a in sys.argv[7:]]
    k = tables(kit_cell(klib, cell), cell)
    with open(ours) as f:
        text = f.read()
    try:
        text = set_figure(k, text, cell, typ, mode, args)
    except Failed as e:
        sys.exit("set_figure: %s" % e)
    with open(out, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
