# Build the DRC test layouts (KLayout Python, run with $PYTHON_EXE), one per cell:
#   single_<cell>.gds : 1. the cell between two tap cells;
#                       2. a 45 um row of the cell alone (no tap cell): the tap policy says every
#                          cell carries its own taps, so LU.a/LU.b (20 um) must hold there too;
#                       3. the cell beside every kit standard cell, both of its edges against
#                          both of theirs, where a cell before it did not already show the same
#                          edges (as a kit cell sees them, below: KIT_REACH) to them;
#                       4. the cell against itself and against every cell before it in
#                          cells/CELLS, in R0/MX/MY/R180 (each distinct abutment once), chained
#                          in rows that stack so rails abut in y too.
#                       So the arrays of all cells hold every abutment of the library once, and
#                       a new cell (added at the table's end) or a changed one re-runs its own
#                       array and those of the cells after it, never the whole library's.
#   bare_<cell>.gds   : the cell between two tap cells only (part 1), for the tests' damages.
#   alone_<cell>.gds  : the cell alone, one instance and nothing else: what a block may place
#                       with no neighbour (every cell carries its own taps).
# Usage: make_arrays.py <gds_dir> <out_dir> <kit_stdcell_gds> <tap_cell> single|bare|alone <cell> [prior...]
#   tap_cell: <gds_dir>/<tap_cell>.gds, the tap placed around the cell (need not be in prior);
#   prior: the cells before <cell> in cells/CELLS (part 4).
import os
import sys
import klayout.db as db

if len(sys.argv) < 7 or sys.argv[5] not in ("single", "bare", "alone"):
    sys.exit("usage: make_arrays.py gds_dir out_dir kit_gds tap_cell single|bare|alone cell [prior...]")
gds_dir, out, kit_gds, tap_name, what, cell_name, prior = (sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4],
                                                           sys.argv[5], sys.argv[6], sys.argv[7:])

# The template's facts: config/template.env, relative to this script.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "config"))
from envfile import config_env  # noqa: E402

TEMPLATE = config_env("template")
H = float(TEMPLATE["CELL_H"])
ROW = float(TEMPLATE["ROW_H"])
SITE = float(TEMPLATE["SITE_W"])
ORIENT = {"R0": db.DTrans.R0, "MX": db.DTrans.M0, "MY": db.DTrans.M90, "R180": db.DTrans.R180}
ROW_LEN = 60.0   # um of abutting pairs in one row before the next row starts
# What a kit cell beside ours can see of it: the kit cells bring front-end layers, Metal1 and
# Metal2 only, whose largest space, width, notch and enclosure rules between shapes of one net
# reach 0.62 um (NW.b NWell space, NW.c1, PWB.*): two of our cells whose shapes on those layers
# agree within KIT_REACH of an edge (the NWell past the edge included) abut every kit cell alike
# there, and one kit row proves both.
KIT_REACH = 0.7


def width(cell):
    # The prBoundary (189/4) is the placement outline, as in the kit.
    li = cell.layout().find_layer(189, 4)
    return round(cell.dbbox_per_layer(li).width(), 3)


def place(top, cell, x, y, orient):
    """Place cell with its outline's lower-left corner at (x, y) whatever the orientation."""
    w = width(cell)
    h = round(cell.dbbox_per_layer(cell.layout().find_layer(189, 4)).height(), 3)
    t = ORIENT[orient]
    # displacement that brings the transformed outline back to the origin
    dx = {"R0": 0, "MX": 0, "MY": w, "R180": w}[orient]
    dy = {"R0": 0, "MX": h, "MY": 0, "R180": h}[orient]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(t, db.DVector(x + dx, y + dy))))
    return w


ly = db.Layout()
ly.dbu = 0.001
names = [cell_name] + [c for c in prior if c != cell_name]
for c in names + ([] if tap_name in names else [tap_name]):
    ly.read(f"{gds_dir}/{c}.gds")
cell = ly.cell(cell_name)
tap = ly.cell(tap_name)
top = ly.create_cell(f"{what}_{cell_name}")

# the cell alone: one instance, as a block places it
if what == "alone":
    place(top, cell, 0, 0, "R0")
    ly.write(f"{out}/alone_{cell_name}.gds")
    sys.exit(0)

# 1. between two tap cells
x = 0.0
x += place(top, tap, x, 0, "R0")
x += place(top, cell, x, 0, "R0")
place(top, tap, x, 0, "R0")
if what == "bare":
    ly.write(f"{out}/bare_{cell_name}.gds")
    sys.exit(0)

# 2. a tap-free row of copies (alternately mirrored in Y)
x, k = 0.0, 0
while x < 45.0:
    x += place(top, cell, x, 2 * H, "R0" if k % 2 == 0 else "MY")
    k += 1
y = 4 * H

# 3. beside kit cells: a kit cell in row 0 (R0) and row 1 (MX) forms one double-height slot, so
# only the kit's single-row cells (one ROW_H high) take part. A row holds the cell and the kit
# cells in turn, "cell, kit 1, cell, kit 2, ..., cell", so every copy of the cell serves two kit
# cells: with the cell in R0 its right edge meets every kit cell's left edge and its left edge
# every kit cell's right edge; with the cell in MY the other way round. A one-site cell takes a
# copy of its own on each side of every kit cell instead: between two kit cells it would set
# their pSD bands 0.48 um apart, which no kit cell allows either (sg13g2_fill_1).
# What a kit cell sees of ours is the strip of our cell within KIT_REACH of the edge they share,
# on the kit's layers. Each strip is taken as a right edge (a left strip mirrored), and a strip s
# needs two tests: s against every kit cell's left edge, and s mirrored against every kit cell's
# right edge. The R0 row makes the first test of the cell's right strip and the second of its
# mirrored left strip; the MY row the other two. A row is placed only when one of its tests was
# not made yet by a cell before it (a cell whose edges kit cells see as another's costs no kit
# rows; a cell with both edges alike needs one row).
kit = db.Layout()
kit.read(kit_gds)
kit_names = sorted(c.name for c in kit.each_cell() if c.name.startswith("sg13g2_")
                   and abs(kit.cell(c.name).dbbox_per_layer(kit.find_layer(189, 4)).height() - ROW) < 1e-3)
KIT_LAYERS = {(kit.get_info(li).layer, kit.get_info(li).datatype) for li in kit.layer_indexes()} - {(189, 4)}


def strip(c, side):
    """c's shapes on the kit's layers within KIT_REACH of its right edge ("R"), or of its left
    edge mirrored into a right edge ("L"), with the edge at x = 0, as text."""
    b = c.bbox_per_layer(ly.find_layer(189, 4))
    d = round(KIT_REACH / ly.dbu)
    edge = b.right if side == "R" else b.left
    clip = db.Region(db.Box(edge - d, b.bottom - d, edge + d, b.top + d))
    t = db.Trans(-edge, 0) if side == "R" else db.Trans(db.Trans.M90) * db.Trans(-edge, 0)
    view = []
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in KIT_LAYERS:
            continue
        r = (db.Region(c.begin_shapes_rec(li)) & clip).merged().transformed(t)
        if not r.is_empty():
            view.append(f"{info.layer}/{info.datatype}: " + " ".join(sorted(str(p) for p in r.each())))
    return "\n".join(view)


def rows_needed(c, done):
    """The kit rows c needs (R0, MY) given the tests done; adds their tests to done."""
    r, lm = strip(c, "R"), strip(c, "L")
    tests = {"R0": {(r, "left"), (lm, "right")}, "MY": {(lm, "left"), (r, "right")}}
    need = [o for o in ("R0", "MY") if not tests[o] <= done and not (o == "MY" and tests["MY"] <= done | tests["R0"])]
    for o in need:
        done |= tests[o]
    return need


done = set()
for p in prior:
    if p != cell_name:
        rows_needed(ly.cell(p), done)
kit_rows = rows_needed(cell, done)
# copy the kit cells into ly (read at run time, never stored in the repository)
if kit_rows:
    ly.read(kit_gds)
one_site = width(cell) < 2 * SITE - 1e-6
for oc in kit_rows:
    x = 0.0
    x += place(top, cell, x, y, oc)
    for k in kit_names:
        kc = ly.cell(k)
        kw = place(top, kc, x, y, "R0")
        place(top, kc, x, y + ROW, "MX")
        x += kw
        x += place(top, cell, x, y, oc)
        if one_site:
            x += place(top, cell, x, y, oc)
    y += H
y += H
# The kit cells' shapes go into the top cell flat: each of the 84 appears in a context of its
# own, which the deck's hierarchical (deep) mode works out cell by cell; flat, the same shapes
# take a third to a half of the run time (fl_tap: 29 s against 78 s).
for inst in list(top.each_inst()):
    if inst.cell.name in kit_names:
        inst.flatten()
y += H

# 4. the cell against itself and every cell before it, in every orientation pair, each distinct
# abutment once. (a, oa | b, ob) puts a's right edge against b's left edge. Mirroring or
# flipping a whole pair gives the same abutment (DRC does not care about direction, and the rails
# make a row look the same flipped): (a, oa | b, ob) is the abutment of (b, MY.ob | a, MY.oa), of
# (a, MX.oa | b, MX.ob) and of (b, R180.ob | a, R180.oa); one of each such set of four is placed.
# The abutments are the edges of a graph on (cell, orientation): chains that walk it (Euler
# trails) place each abutment once with one copy of a cell per abutment, not two as pairs side
# by side would: every copy abuts the one before and the one after it. Of each set of four the
# form is taken that keeps the graph's in and out degrees level, so few chains are needed.
# Chains run along rows, a tap cell at each row end; a chain that goes on in the next row starts
# it with the copy that ended the row before, so no abutment is lost at the break. Rows stack so
# the VSS rails are shared in y. Our cells carry their own taps, so rows need no tap cell inside
# them (part 2 proves it).
COMPOSE = {"MY": {"R0": "MY", "MY": "R0", "MX": "R180", "R180": "MX"},
           "MX": {"R0": "MX", "MX": "R0", "MY": "R180", "R180": "MY"},
           "R180": {"R0": "R180", "R180": "R0", "MX": "MY", "MY": "MX"}}
OKEY = {o: k for k, o in enumerate(ORIENT)}


def key(a, oa, b, ob):
    return (names.index(a), OKEY[oa], names.index(b), OKEY[ob])


# each distinct abutment: its set of four forms, once (the set's least form names it)
classes = []
for other in names:
    for a, b in ((cell_name, other), (other, cell_name)) if other != cell_name else ((cell_name, cell_name),):
        for oa in ORIENT:
            for ob in ORIENT:
                same = [(a, oa, b, ob),
                        (b, COMPOSE["MY"][ob], a, COMPOSE["MY"][oa]),
                        (a, COMPOSE["MX"][oa], b, COMPOSE["MX"][ob]),
                        (b, COMPOSE["R180"][ob], a, COMPOSE["R180"][oa])]
                if min(same, key=lambda t: key(*t)) == (a, oa, b, ob):
                    classes.append(same)
# the form of each that levels the degrees most (out - in of every node toward 0)
imb = {}
edges = []
for forms in classes:
    def cost(f):
        p, q = (f[0], f[1]), (f[2], f[3])
        if p == q:
            return 0
        return abs(imb.get(p, 0) + 1) - abs(imb.get(p, 0)) + abs(imb.get(q, 0) - 1) - abs(imb.get(q, 0))
    f = min(forms, key=lambda f: (cost(f), key(*f)))
    p, q = (f[0], f[1]), (f[2], f[3])
    imb[p] = imb.get(p, 0) + 1
    imb[q] = imb.get(q, 0) - 1
    edges.append((p, q))
# chains: Euler trails of the graph. A virtual node V levels it (an edge V -> n for each out more
# than in at n, n -> V for each in more than out); a circuit through V split at V gives the trails,
# and what V does not reach is walked in closed circuits.
out_edges = {}
for p, q in edges:
    out_edges.setdefault(p, []).append(q)
for n, d in sorted(imb.items(), key=lambda t: (names.index(t[0][0]), OKEY[t[0][1]])):
    for _ in range(max(d, 0)):
        out_edges.setdefault("V", []).append(n)
    for _ in range(max(-d, 0)):
        out_edges.setdefault(n, []).append("V")
for n in out_edges:
    out_edges[n].reverse()   # popped from the end: walk in the order given


def circuit(start):
    """Hierholzer: an Euler circuit of the edges reachable from start (consumed)."""
    stack, path = [start], []
    while stack:
        n = stack[-1]
        if out_edges.get(n):
            stack.append(out_edges[n].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


chains = []
if "V" in out_edges:
    walk = circuit("V")
    part = []
    for n in walk[1:]:
        if n == "V":
            if part:
                chains.append(part)
            part = []
        else:
            part.append(n)
for n in sorted(out_edges, key=lambda n: (-1, 0) if n == "V" else (names.index(n[0]), OKEY[n[1]])):
    if n != "V" and out_edges[n]:
        chains.append(circuit(n))
x = 0.0
x += place(top, tap, x, y, "R0")
copies = 0
for chain in chains:
    for k, (c, o) in enumerate(chain):
        x += place(top, ly.cell(c), x, y, o)
        copies += 1
        if x > ROW_LEN and k < len(chain) - 1:
            # the row ends here; the next starts with this copy again, then the chain goes on
            place(top, tap, x, y, "R0")
            x, y = 0.0, y + H
            x += place(top, tap, x, y, "R0")
            x += place(top, ly.cell(c), x, y, o)
            copies += 1
place(top, tap, x, y, "R0")
ly.cleanup()   # the kit cells now unused
ly.write(f"{out}/single_{cell_name}.gds")
rows = f"kit rows {' '.join(kit_rows)}" if kit_rows else "no kit rows (kit cells see its edges as a cell before it)"
print(f"single_{cell_name}: {rows} beside {len(kit_names)} kit cells, {len(edges)} abutments with itself and {len(names) - 1} cells before it "
      f"in {len(chains)} chains of {copies} copies")
