# Build the DRC test layouts (KLayout Python, run with $PYTHON_EXE), one per cell:
#   single_<cell>.gds : 1. the cell between two tap cells;
#                       2. a 45 um row of the cell alone (no tap cell): the tap policy says every
#                          cell carries its own taps, so LU.a/LU.b (20 um) must hold there too;
#                       3. the cell beside every kit standard cell (kit rows R0 + MX), both of
#                          its edges against both of theirs, unless a cell before it has the
#                          same edges as a kit cell sees them (below: KIT_REACH);
#                       4. the cell against itself and against every cell before it in
#                          cells/CELLS, in R0/MX/MY/R180 (each distinct abutment once), chained
#                          in rows that stack so rails abut in y too.
#                       So the arrays of all cells hold every abutment of the library once, and
#                       a new cell (added at the table's end) or a changed one re-runs its own
#                       array and those of the cells after it, never the whole library's.
#   bare_<cell>.gds   : the cell between two tap cells only (part 1), for the tests' damages.
# Usage: make_arrays.py <gds_dir> <out_dir> <kit_stdcell_gds> <tap_cell> single|bare <cell> [prior...]
#   tap_cell: <gds_dir>/<tap_cell>.gds, the tap placed around the cell (need not be in prior);
#   prior: the cells before <cell> in cells/CELLS (part 4).
import os
import sys
import klayout.db as db

if len(sys.argv) < 7 or sys.argv[5] not in ("single", "bare"):
    sys.exit("usage: make_arrays.py gds_dir out_dir kit_gds tap_cell single|bare cell [prior...]")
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
# Metal2 only, whose largest space, width and notch rules reach 0.62 um (NW.b, NWell space): two
# of our cells whose shapes on those layers agree within KIT_REACH of each edge (the NWell past
# the edge included) abut every kit cell alike, and one set of kit rows proves both.
KIT_REACH = 1.0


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
# only the kit's single-row cells (one ROW_H high) take part. Two rows, the cell in R0 (its right
# edge against each kit cell's left, its left edge against each kit cell's right) and in MY (the
# other edge against each): the cell and the kit cells in turn, "cell, kit 1, cell, kit 2, ...,
# cell", so every copy of the cell serves two kit cells. A one-site cell takes a copy of its own
# on each side of every kit cell instead: between two kit cells it would set their pSD bands
# 0.48 um apart, which no kit cell allows either (sg13g2_fill_1).
kit = db.Layout()
kit.read(kit_gds)
kit_names = sorted(c.name for c in kit.each_cell() if c.name.startswith("sg13g2_")
                   and abs(kit.cell(c.name).dbbox_per_layer(kit.find_layer(189, 4)).height() - ROW) < 1e-3)
KIT_LAYERS = {(kit.get_info(li).layer, kit.get_info(li).datatype) for li in kit.layer_indexes()} - {(189, 4)}


def kit_view(c):
    """What a kit cell beside c sees of it: c's shapes on the kit's layers within KIT_REACH of
    each edge, merged and moved so that the edge is at x = 0, as text."""
    b = c.bbox_per_layer(ly.find_layer(189, 4))
    d = round(KIT_REACH / ly.dbu)
    view = []
    for edge in (b.left, b.right):
        clip = db.Region(db.Box(edge - d, b.bottom - d, edge + d, b.top + d))
        for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
            info = ly.get_info(li)
            if (info.layer, info.datatype) not in KIT_LAYERS:
                continue
            r = (db.Region(c.begin_shapes_rec(li)) & clip).merged().moved(-edge, 0)
            if not r.is_empty():
                view.append(f"{info.layer}/{info.datatype}: " + " ".join(sorted(str(p) for p in r.each())))
        view.append("|")
    return "\n".join(view)


same_as = next((p for p in prior if p != cell_name and kit_view(ly.cell(p)) == kit_view(cell)), None)
# copy the kit cells into ly (read at run time, never stored in the repository)
ly.read(kit_gds)
one_site = width(cell) < 2 * SITE - 1e-6
for oc in (("R0", "MY") if same_as is None else ()):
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

# 4. the cell against itself and every cell before it, in every orientation pair, each distinct
# abutment once. (a, oa | b, ob) puts a's right edge against b's left edge. Mirroring or
# flipping a whole pair gives the same abutment (DRC does not care about direction, and the rails
# make a row look the same flipped): (a, oa | b, ob) is the abutment of (b, MY.ob | a, MY.oa), of
# (a, MX.oa | b, MX.ob) and of (b, R180.ob | a, R180.oa); one pair of each such set of four is
# placed. Pairs are chained along rows (each cell then abuts two others: every abutment above,
# and some more), a tap cell at each row end; rows stack so the VSS rails are shared in y. Our
# cells carry their own taps, so rows need no tap cell inside them (part 2 proves it).
COMPOSE = {"MY": {"R0": "MY", "MY": "R0", "MX": "R180", "R180": "MX"},
           "MX": {"R0": "MX", "MX": "R0", "MY": "R180", "R180": "MY"},
           "R180": {"R0": "R180", "R180": "R0", "MX": "MY", "MY": "MX"}}
OKEY = {o: k for k, o in enumerate(ORIENT)}


def key(a, oa, b, ob):
    return (names.index(a), OKEY[oa], names.index(b), OKEY[ob])


pairs = []
for other in names:
    for a, b in ((cell_name, other), (other, cell_name)) if other != cell_name else ((cell_name, cell_name),):
        for oa in ORIENT:
            for ob in ORIENT:
                same = [(a, oa, b, ob),
                        (b, COMPOSE["MY"][ob], a, COMPOSE["MY"][oa]),
                        (a, COMPOSE["MX"][oa], b, COMPOSE["MX"][ob]),
                        (b, COMPOSE["R180"][ob], a, COMPOSE["R180"][oa])]
                if min(same, key=lambda t: key(*t)) == (a, oa, b, ob):
                    pairs.append((a, oa, b, ob))
x = 0.0
x += place(top, tap, x, y, "R0")
for a, oa, b, ob in pairs:
    x += place(top, ly.cell(a), x, y, oa)
    x += place(top, ly.cell(b), x, y, ob)
    if x > ROW_LEN:
        place(top, tap, x, y, "R0")
        x, y = 0.0, y + H
        x += place(top, tap, x, y, "R0")
place(top, tap, x, y, "R0")
ly.write(f"{out}/single_{cell_name}.gds")
kit_rows = f"beside {len(kit_names)} kit cells" if same_as is None else f"kit cells see it as {same_as} (its array has the kit rows)"
print(f"single_{cell_name}: {kit_rows}, {len(pairs)} abutting pairs with {len(names) - 1} cells before it")
