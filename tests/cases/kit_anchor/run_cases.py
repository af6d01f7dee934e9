"""The kit anchor's edge cases (tests/test_kit_anchor.sh) in one process: the kit's Liberty and
the cells as made parsed once, not once a case (liberty-parser's import and the kit's file
took ~0.5 s a start, two starts a case).

    run_cases.py [--judge PY] KIT_LIB LIMITS_ENV WORK CASES CELL=LIB ...
    run_cases.py --judge PY --tag TAG [--only REGEX] KIT_LIB LIMITS_ENV WORK CASES CELL=LIB ...

CASES: lines "NAME EXPECT CELL TYPE LINE MODE ARGS..." (the test's). Each case's copy of CELL's
file, set_figure.py's function on it, is written to WORK/NAME.lib; then the judge (PY, by
default kitref/anchor_judge.py: a patched copy is loaded from its own path) on the copy, the
other cells as made, writes what its command line prints to WORK/NAME.txt and its exit code
to WORK/NAME.rc ("set_figure" when no copy was made). With --tag: the copies already made,
the cases matching REGEX only, into WORK/TAG.NAME.txt and .rc. Exit 0 once every case's
files are written, whatever the verdicts.
"""
import argparse
import contextlib
import importlib.util
import io
import os
import re
import sys
import traceback

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.normpath(os.path.join(here, "..", "..", ".."))
sys.path.insert(0, here)
from set_figure import set_figure  # noqa: E402


def load_judge(path):
    spec = importlib.util.spec_from_file_location("anchor_judge_under_test", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--judge", default=os.path.join(root, "kitref", "anchor_judge.py"))
    ap.add_argument("--tag")
    ap.add_argument("--only", default="")
    ap.add_argument("kit_lib")
    ap.add_argument("limits")
    ap.add_argument("work")
    ap.add_argument("cases")
    ap.add_argument("libs", nargs="+")
    a = ap.parse_args()
    j = load_judge(os.path.abspath(a.judge))
    made = [x.split("=", 1) for x in a.libs]
    # read once, as the command line reads them: its faults are kept and raised in its order
    pre = next((j.Cannot("no file %s" % p) for p in (a.kit_lib, a.limits) if not os.path.isfile(p)), None)
    env = j.read_env(a.limits) if pre is None else {}
    kits, ours = {}, {}
    for cell, path in made:
        ours[cell] = tried(j, read_file, j, cell, path)
        kits[cell] = tried(j, j.read_tables, cell, a.kit_lib, kit=True)
    with open(a.cases) as f:
        cases = [line.split() for line in f if line.strip()]
    for name, _expect, cell, typ, _line, mode, *args in cases:
        if a.tag and not re.search(a.only, name):
            continue
        copy = os.path.join(a.work, name + ".lib")
        out = os.path.join(a.work, (a.tag + "." if a.tag else "") + name)
        if not a.tag:
            try:
                kt, o = got(kits[cell]), got(ours[cell])
                with open(dict(made)[cell]) as f:
                    text = f.read()
                nums = [float(x) for x in args]
                # power_sum's point cases move one edge (set_figure); its median cases both edges evenly
                if typ == "power_sum" and mode == "all":
                    text = set_figure(kt, text, cell, "rise_power", mode, nums, o)
                    with open(copy + ".r", "w") as f:
                        f.write(text)
                    text = set_figure(kt, text, cell, "fall_power", mode, nums)
                else:
                    text = set_figure(kt, text, cell, typ, mode, nums, o)
                with open(copy, "w") as f:
                    f.write(text)
            except Exception as e:  # Failed, or an input set_figure.py could not read
                write(out, "set_figure: %s: %s\n" % (type(e).__name__, e), "set_figure")
                continue

        def cells():  # the command line's order: each cell read as the judge comes to it
            if pre:
                raise pre
            for c, p in made:
                if c == cell:
                    o, p = read_file(j, c, copy), copy
                else:
                    o = got(ours[c])
                yield c, got(kits[c]), o, a.kit_lib, p
        buf = io.StringIO()
        try:
            with contextlib.redirect_stdout(buf):
                rc = j.report(*j.judge(env, cells()))
        except j.Cannot as e:
            buf.write("anchor: cannot judge: %s\n" % e)
            rc = 2
        except Exception:  # the command line would end on the traceback, exit 1
            buf.write(traceback.format_exc())
            rc = 1
        write(out, buf.getvalue(), rc)


def read_file(j, cell, path):
    """The judge's tables of our file, as its command line reads it."""
    if not os.path.isfile(path):
        raise j.Cannot("no file %s" % path)
    return j.read_tables(cell, path)


def tried(j, f, *args, **kw):
    """f(...), or the judge's Cannot it raised (raised again by got)."""
    try:
        return f(*args, **kw)
    except j.Cannot as e:
        return e


def got(x):
    if isinstance(x, Exception):
        raise x
    return x


def write(out, text, rc):
    with open(out + ".txt", "w") as f:
        f.write(text)
    with open(out + ".rc", "w") as f:
        f.write("%s\n" % rc)


if __name__ == "__main__":
    main()
