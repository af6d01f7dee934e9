"""What char/make_lib.py writes where it takes a largest value or a mean, fed made-up
measurements (tests/test_lib_content.sh):

    make_lib_cases.py <make_lib.py>      (the original, or a copy with a deliberate test bug)

- rise_capacitance / fall_capacitance: the largest input charge over the table, the largest
  point once first (0, 0), once last and once in the middle of a 3 x 3 table;
- capacitance: the larger of the two, once rise larger, once fall larger;
- cell_leakage_power: the mean of the two states, once !A larger, once A larger;
- leakage every lead's: the input's power (VDD times its current) in state A, none in !A (its
  level VSS's, whatever its current);
- internal energy: VDD/2 times the input's charge of the window, less its DC leakage charge over
  the states held, on each edge (rise_power +, fall_power - on a positive-unate cell);
- the corner's max_transition / max_capacitance past the last table index is refused, at it
  is not.
Prints "ok: ..." or "MISS: ..." a case; exit 1 on a miss.
"""
import importlib.util
import os
import sys

path = os.path.abspath(sys.argv[1])
sys.path.insert(0, os.path.join(os.path.dirname(os.path.realpath(__file__)), "..", "..", "..", "char"))
spec = importlib.util.spec_from_file_location("make_lib_under_test", path)
ml = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ml)

VDD = 0.6
C = {"vdd": VDD, "slews": [0.05, 1.5, 25.0], "loads": [0.001, 0.18, 1.44],
     "max_transition": 25.0, "max_capacitance": 1.44}
LOGIC = {"input": "A", "output": "X", "sense": "positive_unate", "function": "A"}
N = 3
misses = 0


def report(ok, what):
    global misses
    print(("ok: " if ok else "MISS: ") + what)
    misses += 0 if ok else 1


def table(base, top, at):
    """A 3 x 3 input capacitance table (pF): base everywhere, top at the point `at`."""
    return {(i, j): (top if (i, j) == at else base) for i in range(N) for j in range(N)}


TD, TR, TB, TSTOP = 1e-9, 1e-10, 2e-8, 4e-8


def written(cin_r, cin_f, leak, qa=None):
    """The attributes driver_cell writes from these input capacitances (pF) and leakages (state:
    (VDD's power W, the input's current A)); qa: the input source's charges of the two windows
    (C), else those of the capacitances. Tables: their first value."""
    pts = {}
    for i in range(N):
        for j in range(N):
            # td tr tb tstop d_r d_f s_r s_f qv1 qv2 qa1 qa2 ql1 ql2: the supply's and the load's
            # charges 0, the input's qa1 (rising edge, drawn: negative) and qa2 (falling edge)
            q1, q2 = qa if qa else (-cin_r[(i, j)] * VDD * 1e-12, cin_f[(i, j)] * VDD * 1e-12)
            pts[(i, j)] = [TD, TR, TB, TSTOP, 1e-10, 1e-10, 1e-10, 1e-10, 0, 0, q1, q2, 0, 0]
    out, table, when = {}, None, None
    for line in ml.driver_cell("fl_test", LOGIC, C, leak, pts, 1.0):
        w = line.split()
        if len(w) == 3 and w[1] == ":" and w[0] in ("capacitance", "rise_capacitance", "fall_capacitance",
                                                   "cell_leakage_power"):
            out[w[0]] = float(w[2].rstrip(";"))
        elif len(w) == 3 and w[0] == "when":
            when = w[2].strip('";')
        elif len(w) == 3 and w[0] == "value" and when is not None:
            out["leakage_power " + when] = float(w[2].rstrip(";"))
            when = None
        elif len(w) == 3 and w[0] in ("rise_power", "fall_power") and w[1] == "(energy_template)":
            table = w[0]
        elif table and w[0].startswith('"'):
            out[table] = float(w[0].strip('",'))
            table = None
    return out


def same(a, b):
    return a is not None and float(ml.fmt(b)) == a


FIRST, MID, LAST = (0, 0), (1, 1), (N - 1, N - 1)
LEAK = {0: (2e-10, 0.0), 1: (1e-10, 0.0)}
# name, rise table, fall table: every largest point first, in the middle or last, the larger
# edge once rise, once fall
for name, (rb, rt, ra), (fb, ft, fa) in (
        ("rise larger, largest points first/last", (0.030, 0.033, FIRST), (0.029, 0.032, LAST)),
        ("rise larger, largest points last/middle", (0.030, 0.033, LAST), (0.029, 0.032, MID)),
        ("fall larger, largest points first/last", (0.029, 0.032, FIRST), (0.030, 0.033, LAST)),
        ("fall larger, largest points middle/first", (0.029, 0.032, MID), (0.030, 0.033, FIRST))):
    got = written(table(rb, rt, ra), table(fb, ft, fa), LEAK)
    for attr, want in (("rise_capacitance", rt), ("fall_capacitance", ft), ("capacitance", max(rt, ft))):
        report(same(got.get(attr), want), "%s: %s %s, want %s" % (name, attr, got.get(attr), want))
flat = table(0.03, 0.03, FIRST)
for name, leak in (("!A larger", {0: (3e-10, 0.0), 1: (1e-10, 0.0)}), ("A larger", {0: (1e-10, 0.0), 1: (3e-10, 0.0)})):
    got = written(flat, flat, leak).get("cell_leakage_power")
    report(same(got, 200.0), "cell_leakage_power, %s: %s pW, want the mean 200" % (name, got))

# Every lead: VDD's 100 pW in both states; the input's 100 pA into the cell while high adds VDD x
# 100 pA = 60 pW; while low its -5 pA (out of the cell, at VSS's level) adds nothing.
got = written(flat, flat, {0: (1e-10, -5e-12), 1: (1e-10, 1e-10)})
for attr, want in (("leakage_power A", 160.0), ("leakage_power !A", 100.0), ("cell_leakage_power", 130.0)):
    report(same(got.get(attr), want), "every lead: %s %s pW, want %s" % (attr, got.get(attr), want))

# The internal energy books VDD/2 times the input's dynamic charge to each edge: 10 fC into the
# input on its rise, out on its fall, on top of a DC leakage current of 100 nA into the input
# while high (a made-up size, so that its charge over the state held, 1.9 fC, shows): the
# supply's and the load's charges 0, so the tables are +-0.5 x 0.6 V x 10 fC = +-0.003 pJ.
Q, I1 = 10e-15, 1e-7
T1 = TD + TR / 2
got = written(flat, flat, {0: (0.0, 0.0), 1: (0.0, I1)}, qa=(-(Q + I1 * (TB - T1)), Q - I1 * TR / 2))
for attr, want in (("rise_power", 0.003), ("fall_power", -0.003)):
    report(same(got.get(attr), want), "input charge: %s %s pJ, want %s" % (attr, got.get(attr), want))

# A raw file whose leakage line lacks the input's current (the form before every lead was
# counted) is refused, not read as VDD's alone.
import tempfile
with tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False) as f:
    f.write("leak 0 1e-10\nleak 1 2e-10 1e-12\n")
try:
    ml.read_raw(f.name, 0, 0)
    why = "read"
except SystemExit as e:
    why = str(e.code)
os.unlink(f.name)
report("is not" in why, "a leakage line without the input's current: want refused, got: %s" % why)

# The corner's limits against the table axes: main() refuses a limit past the last index; at
# it, main() goes on (and stops later, at the LEF this case gives none of).
for name, mt, mc, refused in (("max_transition 1 ps past the slew axis", 25.001, 1.44, True),
                              ("max_capacitance 0.1 fF past the load axis", 25.0, 1.4401, True),
                              ("both limits at the axis ends", 25.0, 1.44, False)):
    ml.corner = lambda n, mt=mt, mc=mc: dict(C, max_transition=mt, max_capacitance=mc)
    sys.argv = ["make_lib.py", "typ", "/nonexistent", "/nonexistent.lef", "/nonexistent.lib"]
    try:
        ml.main()
        why = "finished"
    except SystemExit as e:
        why = str(e.code)
    except Exception as e:  # noqa: BLE001 - any later stop is past the limits' check
        why = "%s" % type(e).__name__
    report(("past the table axes" in why) == refused, "%s: want %s, got: %s" % (name, "refused" if refused else "not refused", why))
sys.exit(1 if misses else 0)
