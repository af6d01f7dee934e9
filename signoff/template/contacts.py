"""The template's contact policies on each cell's GDS (KLayout Python, run with $PYTHON_EXE).

    contacts.py GDS_DIR CELL...

Taps (README, "The template", "Tap policy"): a p-tap strip (Activ in pSD, outside NWell) under
each VSS rail and an n-tap strip (Activ in NWell, outside pSD) under the VDD rail, within the
rail's band (RAIL_W about its centre line). A strip piece spans a site when it holds the place
of a contact centred on the site's middle (a Cnt.a square with Cnt.c of Activ round it); every
site a piece spans carries at least one Cont of that piece whose centre lies in the site's
column. A p-tap strip is one piece from edge to edge and so spans every site; the n-tap strip,
broken where a line crosses the rail, spans at least one site.

Source/drain contacts (README, "Source/drain contacts"): every strip of a transistor's
diffusion (a piece of Activ - GatPoly touching a gate, tap strips aside) that holds a Cont has
no room for one more: no place where a Cont keeps Cnt.c inside the strip, Cnt.f from GatPoly,
Cnt.b from every Cont, Cnt.g2 inside pSD (or Cnt.g1 outside it), and lies under Metal1 of the
strip's net (its contacts' Metal1 and all that Cont, diffusion and GatPoly join to it) with M1.c1
on two opposite sides. Tap Activ beyond the rails' strips (fl_tap's blocks) is held the same
way. The rule values are the kit's own (its DRC deck's sg13g2_tech_default.json). A strip
without Cont (a series node) is left to LVS.

One line per cell: "CELL pass ..." or "CELL MISS <strip>: <what>; ...". Exits 1 on a miss, 2 when
a cell cannot be judged (its GDS missing or unreadable, a cell not in cells/CELLS or not in its
GDS, no shapes on a layer the cell must have, the kit's rule values missing).
"""
import json
import os
import sys

import klayout.db as db

# the repository (config/kit.sh exports it; a test's copy of this script runs elsewhere)
ROOT = os.environ.get("FLBOOST_ROOT") or os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "config"))
from envfile import config_env  # noqa: E402

# The kit's layers (its sg13g2.lyp): drawing datatypes, and the cell outline.
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "prBoundary": (189, 4)}
RULES = ("Cnt_a", "Cnt_b", "Cnt_c", "Cnt_f", "Cnt_g1", "Cnt_g2", "M1_c1")
# Geometry runs at twice the GDS resolution: a place is kept with half a database unit of slack
# on each side, so a place that fits exactly stays a region of positive area (Region drops
# zero-area results) while one a whole unit short is empty.
SCALE = 2


class CannotJudge(Exception):
    pass


def kit_rules():
    kit = os.environ.get("KIT", "")
    path = os.path.join(kit, "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    try:
        with open(path) as f:
            rules = json.load(f)["drc_rules"]
        return {k: float(rules[k]) for k in RULES}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise CannotJudge(f"the kit's rule values ({path}): {e!r}")


def cell_kinds():
    kinds = {}
    with open(os.path.join(ROOT, "cells", "CELLS")) as f:
        for line in f:
            t = line.split()
            if t and not t[0].startswith("#"):
                kinds[t[0]] = t[1] if len(t) > 1 else ""
    return kinds


def um(v):
    return f"{v / SCALE / 1000:.3f}"


def span(box):
    return f"x {um(box.left)}..{um(box.right)} y {um(box.bottom)}..{um(box.top)}"


def judge(path, cell, kind, tpl, r):
    """Returns (misses, summary) of one cell; raises CannotJudge."""
    if not os.path.isfile(path):
        raise CannotJudge(f"no GDS {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise CannotJudge(f"unreadable GDS {path}: {str(e).splitlines()[0]}")
    top = ly.cell(cell)
    if top is None:
        raise CannotJudge(f"no cell {cell} in {path}")
    if abs(ly.dbu - 0.001) > 1e-9:
        raise CannotJudge(f"database unit {ly.dbu} um, not 0.001")
    u = 1000 * SCALE  # units per um
    mag = db.ICplxTrans(float(SCALE))
    reg = {}
    need = [n for n in LAYERS if n != "GatPoly" or kind not in ("tap", "filler")]
    for name, (layer, dt) in LAYERS.items():
        li = ly.find_layer(layer, dt)
        reg[name] = db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).transformed(mag)
        if reg[name].is_empty() and name in need:
            raise CannotJudge(f"no shapes on {name} ({layer}/{dt})")
    act, poly, cont, psd, nwell, m1 = (reg[n] for n in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1"))
    bnd = reg["prBoundary"].bbox()
    if bnd.left != 0 or bnd.bottom != 0:
        raise CannotJudge(f"prBoundary does not start at 0,0: {span(bnd)}")
    W = bnd.right
    sw = round(float(tpl["SITE_W"]) * u)
    sites = W // sw
    if sites * sw != W:
        raise CannotJudge(f"width {um(W)} um is not a whole number of {tpl['SITE_W']} um sites")
    rows = [(0, "p", "VSS"), (round(float(tpl["ROW_H"]) * u), "n", "VDD"), (round(float(tpl["CELL_H"]) * u), "p", "VSS")]
    if bnd.top != rows[2][0]:
        raise CannotJudge(f"prBoundary height {um(bnd.top)} um, not CELL_H {tpl['CELL_H']}")
    rail = round(float(tpl["RAIL_W"]) * u) // 2
    a, b, c, f, g1, g2, e = (round(r[k] * u) for k in RULES)
    h = a // 2
    misses = []

    # --- taps ----------------------------------------------------------------------------------
    ptap = (act & psd) - nwell
    ntap = (act - psd) & nwell
    bands = db.Region()
    spanned = 0
    for yc, kind_t, net in rows:
        band = db.Box(0, yc - rail, W, yc + rail)
        bands.insert(band)
        pieces = list(((ptap if kind_t == "p" else ntap) & db.Region(band)).merged().each())
        pieces.sort(key=lambda p: p.bbox().left)
        what = f"{kind_t}-tap strip under {net} y {um(yc)}"
        if kind_t == "p":
            whole = [p for p in pieces if p.bbox().left == 0 and p.bbox().right == W]
            if not whole:
                where = ", ".join(f"x {um(p.bbox().left)}..{um(p.bbox().right)}" for p in pieces) or "none"
                misses.append(f"{what}: not one piece from edge to edge (pieces: {where})")
        covered = set()
        for p in pieces:
            pr = db.Region(p)
            name = f"{what} x {um(p.bbox().left)}..{um(p.bbox().right)}"
            # centres of a Cont with Cnt.c of this piece round it
            places = pr.sized(-(h + c) + 1)
            mine = cont.inside(pr)
            for k in range(sites):
                x0, x1 = k * sw, (k + 1) * sw
                mid = (x0 + x1) // 2
                if (places & db.Region(db.Box(mid - 1, yc - rail, mid + 1, yc + rail))).is_empty():
                    continue
                covered.add(k)
                found = [q for q in mine.each() if x0 <= q.bbox().center().x < x1]
                ok = len(found) >= 1
                if not ok:
                    misses.append(f"{name}: site {k} (x {um(x0)}..{um(x1)}) has no contact")
        if kind_t == "p":
            for k in sorted(set(range(sites)) - covered):
                misses.append(f"{what}: site {k} (x {um(k * sw)}..{um((k + 1) * sw)}) has no place for a contact")
        elif not covered:
            misses.append(f"{what}: no piece spans a site (no n-tap)")
        spanned += len(covered)

    # --- source/drain strips ---------------------------------------------------------------------
    gates = act & poly
    taps = (ptap | ntap) & bands
    # pieces of diffusion: a transistor's S/D strips (touching a gate) and tap Activ beyond the
    # rails' strips (fl_tap's blocks)
    pieces = sorted((act - poly - taps).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    sd = [not db.Region(p).interacting(gates.sized(1)).is_empty() for p in pieces]
    strips = [p for p, s in zip(pieces, sd) if s]
    if kind not in ("tap", "filler") and not strips:
        raise CannotJudge("a cell with a function and no transistor diffusion")
    # nets: Metal1, diffusion (Activ - GatPoly) and GatPoly pieces joined by the Cont on them
    parent = {}

    def root(k):
        while parent.setdefault(k, k) != k:
            k = parent[k]
        return k

    m1_pieces = list(m1.merged().each())
    for name, polys in (("m1", m1_pieces), ("diff", list((act - poly).merged().each())), ("poly", list(poly.merged().each()))):
        for i, q in enumerate(polys):
            for k in cont.interacting(db.Region(q)).each():
                parent[root((name, i))] = root(("cont", str(k.bbox())))
    near_poly = poly.sized(h + f - 1)
    near_cont = cont.sized(h + b - 1)
    p_side = psd.sized(-(h + g2) + 1)
    n_side = db.Region(bnd.enlarged(u, u)) - psd.sized(h + g1 - 1)
    sides = p_side | n_side
    contacted = blocks = 0
    for p, s in zip(pieces, sd):
        pr = db.Region(p)
        mine = cont.interacting(pr)
        if mine.is_empty():
            continue
        contacted += s
        blocks += not s
        # the Metal1 of the strip's net (its contacts' and what joins them elsewhere)
        net = root(("cont", str(next(mine.each()).bbox())))
        # all within 1 um of the strip (the clip's edges stay clear of every sizing here)
        win = db.Region(p.bbox().enlarged(u, u))
        metal = db.Region([q for i, q in enumerate(m1_pieces) if root(("m1", i)) == net]) & win
        under = metal.sized(-(h + e) + 1, -h + 1, 2) | metal.sized(-h + 1, -(h + e) + 1, 2)
        room = (pr.sized(-(h + c) + 1) - (near_poly & win) - (near_cont & win)) & under & (sides & win)
        # how many more fit: placed one at a time (on the GDS grid), each Cnt.b from the last
        first, more = None, 0
        while not room.is_empty() and more < 100:
            q = min(room.each(), key=lambda x: (x.bbox().left, x.bbox().bottom))
            pt = q.bbox().center()
            pt = db.Point(pt.x // SCALE * SCALE, pt.y // SCALE * SCALE)
            if first is None:
                first = pt
            more += 1
            room -= db.Region(db.Box(pt.x - h, pt.y - h, pt.x + h, pt.y + h)).sized(h + b - 1)
        ok = more <= 0
        if not ok:
            what = "S/D strip" if s else "tap block" if (pr - ptap - ntap).is_empty() else "Activ"
            misses.append(f"{what} {span(p.bbox())} ({mine.count()} Cont): room for {more} more, "
                          f"the first at {um(first.x)},{um(first.y)}")
    return misses, (f"{sites} sites, {spanned} tap sites with a contact, {contacted} contacted S/D strips of "
                    f"{len(strips)}, {blocks} other contacted Activ")


def main():
    if len(sys.argv) < 3:
        print("usage: contacts.py GDS_DIR CELL...", file=sys.stderr)
        return 2
    gds_dir, cells = sys.argv[1], sys.argv[2:]
    tpl = config_env("template")
    kinds = cell_kinds()
    bad = unjudged = 0
    try:
        r = kit_rules()
    except CannotJudge as e:
        r, err = None, str(e)
    for cell in cells:
        try:
            if r is None:
                raise CannotJudge(err)
            if cell not in kinds:
                raise CannotJudge("not a cell of cells/CELLS")
            try:
                misses, summary = judge(os.path.join(gds_dir, cell + ".gds"), cell, kinds[cell], tpl, r)
            except CannotJudge:
                raise
            except Exception as e:  # a crash is no miss: the cell was not judged
                raise CannotJudge(f"the check failed: {e!r}")
        except CannotJudge as e:
            print(f"{cell} CANNOT JUDGE: {e}")
            unjudged += 1
            continue
        if misses:
            bad += 1
            print(f"{cell} MISS " + "; ".join(misses))
        else:
            print(f"{cell} pass: {summary}")
    print(f"contacts: {len(cells)} cells, {bad} with a miss, {unjudged} not judged")
    return 2 if unjudged else 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
