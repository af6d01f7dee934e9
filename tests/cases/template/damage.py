"""Deliberate test bugs (tests/test_template.sh): a damaged copy of a cell's built GDS for the
template's contact check (signoff/template/contacts.py), made at test time; the product keeps
no switch for any of them. The shapes are found here from the layout, on their own terms (not
with the check's code), so a layout that moves cannot make a case miss its shape silently.

    $PYTHON_EXE damage.py IN.gds OUT.gds CELL OP [ARG...]

OP (lengths in um; sites of SITE_W and the rails at 0, ROW_H, CELL_H from config/template.env):
  ptap SITE bottom|top   remove the Cont centred in site SITE's column under that VSS rail
  ptap_move SITE         move the Cont of site SITE+1 under the bottom VSS rail 5 nm left of the
                         two sites' boundary: as many contacts as sites, site SITE+1 without one
  ptap_cut D             cut D off the right end of the p-tap Activ under the bottom VSS rail
  ntap first|last        remove the first / last Cont (along x) on n-tap Activ under the VDD rail
  ntap_reach D           grow the n-tap piece that is nearest to holding one more contact place
                         centred on a site (Cnt.a with Cnt.c round it) by its shortfall + D
  sd first|middle|last   remove the middle Cont (along y) of the first / middle / last S/D strip
                         holding two or more (a strip: a piece of Activ - GatPoly touching a gate;
                         ordered by left edge, then bottom)
  sd_exact [short]       remove the lowest Cont of the first S/D strip with two or more whose width
                         is exactly Cnt.c + Cnt.a + Cnt.f (its contacts' place fits exactly across);
                         short: also cut 1 nm off the strip's Activ at its end away from the gate
  clear LAYER DATATYPE   remove every shape of a layer
SITE may be "last". Prints "damage: ..." naming the shape changed, then "names: GLOB", a bash
pattern the check's one miss must match (in the check's words: strip, site, room); exits 2 when
it finds no shape to damage.
"""
import json
import os
import sys

import klayout.db as db

src, dst, cell, op, args = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5:]
ROOT = os.environ["FLBOOST_ROOT"]
tpl = {}
for line in open(os.path.join(ROOT, "config", "template.env")):
    line = line.split("#", 1)[0].strip()
    if "=" in line:
        k, v = line.split("=", 1)
        tpl[k] = v
rules = json.load(open(os.path.join(os.environ["KIT"], "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")))["drc_rules"]

ly = db.Layout()
ly.read(src)
top = ly.cell(cell)
top.flatten(True)
N = round(1 / ly.dbu)  # units per um
ACT, POLY, CONT, PSD, NWELL = (ly.layer(*l) for l in ((1, 0), (5, 0), (6, 0), (14, 0), (31, 0)))
W = top.bbox_per_layer(ly.layer(189, 4)).right
sw = round(float(tpl["SITE_W"]) * N)
half_rail = round(float(tpl["RAIL_W"]) * N) // 2
rail_y = {"bottom": 0, "vdd": round(float(tpl["ROW_H"]) * N), "top": round(float(tpl["CELL_H"]) * N)}
cnt_a, cnt_c, cnt_f = (round(float(rules[k]) * N) for k in ("Cnt_a", "Cnt_c", "Cnt_f"))


def region(li):
    return db.Region(top.shapes(li))


def um(v):
    return f"{v / N:.3f}"


def fail(msg):
    print(f"damage: {op} {' '.join(args)}: {msg}")
    sys.exit(2)


def conts_where(test):
    return [s for s in top.shapes(CONT).each() if test(s.bbox())]


def replace(li, reg):
    top.shapes(li).clear()
    top.shapes(li).insert(reg)


def site(k):
    return f"site {k} (x {um(k * sw)}..{um((k + 1) * sw)})"


def band(y):
    return lambda b: abs(b.center().y - y) <= half_rail


if op == "ptap":
    k, y = W // sw - 1 if args[0] == "last" else int(args[0]), rail_y[args[1]]
    hit = conts_where(lambda b: band(y)(b) and k * sw <= b.center().x < (k + 1) * sw)
    if len(hit) != 1:
        fail(f"{len(hit)} Cont in site {k} under the {args[1]} rail, not 1")
    print(f"damage: removed the p-tap Cont of site {k} under the {args[1]} VSS rail at {um(hit[0].bbox().center().x)},{um(y)}")
    print(f"names: p-tap strip under VSS y {um(y)} x *: {site(k)} has no contact")
    top.shapes(CONT).erase(hit[0])
elif op == "ptap_move":
    k = int(args[0])
    hit = conts_where(lambda b: band(0)(b) and (k + 1) * sw <= b.center().x < (k + 2) * sw)
    if len(hit) != 1:
        fail(f"{len(hit)} Cont in site {k + 1} under the bottom rail, not 1")
    b = hit[0].bbox()
    dx = (k + 1) * sw - round(0.005 * N) - b.center().x
    top.shapes(CONT).erase(hit[0])
    top.shapes(CONT).insert(b.moved(dx, 0))
    print(f"damage: the p-tap Cont of site {k + 1} under the bottom VSS rail moved {um(dx)} into site {k}")
    print(f"names: p-tap strip under VSS y 0.000 x *: {site(k + 1)} has no contact")
elif op == "ptap_cut":
    d = round(float(args[0]) * N)
    cut = db.Region(db.Box(W - d, -half_rail, W, half_rail))
    if (region(ACT) & cut).is_empty():
        fail("no Activ at the right end of the bottom rail")
    replace(ACT, region(ACT) - cut)
    print(f"damage: the p-tap Activ under the bottom VSS rail cut back {um(d)} from the right edge")
    print(f"names: p-tap strip under VSS y 0.000: not one piece from edge to edge (pieces: x 0.000..{um(W - d)})")
elif op == "ntap":
    ntap = (region(ACT) - region(PSD)) & region(NWELL)
    hit = sorted(conts_where(lambda b: band(rail_y["vdd"])(b) and not ntap.interacting(db.Region(b)).is_empty()),
                 key=lambda s: s.bbox().center().x)
    if not hit:
        fail("no Cont on n-tap Activ under the VDD rail")
    s = hit[0] if args[0] == "first" else hit[-1]
    print(f"damage: removed the {args[0]} n-tap Cont under the VDD rail at {um(s.bbox().center().x)},{um(s.bbox().center().y)}")
    print(f"names: n-tap strip under VDD y {um(rail_y['vdd'])} x *: {site(s.bbox().center().x // sw)} has no contact")
    top.shapes(CONT).erase(s)
elif op == "ntap_reach":
    d = round(float(args[0]) * N)
    y = rail_y["vdd"]
    ntap = ((region(ACT) - region(PSD)) & region(NWELL) & db.Region(db.Box(0, y - half_rail, W, y + half_rail))).merged()
    s = cnt_a // 2 + cnt_c
    best = None
    for p in ntap.each():
        b = p.bbox()
        for k in range(W // sw):
            mid = k * sw + sw // 2
            lo, hi = mid - s, mid + s
            if lo < b.left <= hi <= b.right and y - s >= b.bottom and y + s <= b.top:
                short, ext = b.left - lo, "left"
            elif b.left <= lo <= b.right < hi and y - s >= b.bottom and y + s <= b.top:
                short, ext = hi - b.right, "right"
            else:
                continue
            if best is None or short < best[0]:
                best = (short, ext, b, k)
    if best is None:
        fail("no n-tap piece short of a site's contact place")
    short, ext, b, k = best
    grow = short + d
    box = db.Box(b.left - grow, b.bottom, b.left, b.top) if ext == "left" else db.Box(b.right, b.bottom, b.right + grow, b.top)
    top.shapes(ACT).insert(box)
    print(f"damage: the n-tap piece x {um(b.left)}..{um(b.right)}, {um(short)} short of site {k}'s contact place, "
          f"grown {um(grow)} to the {ext}")
    print(f"names: n-tap strip under VDD y {um(y)} x *: {site(k)} has no contact")
elif op in ("sd", "sd_exact"):
    act, poly = region(ACT), region(POLY)
    gates = act & poly
    strips = []
    for p in (act - poly).merged().each():
        pr = db.Region(p)
        if pr.interacting(gates).is_empty():
            continue
        mine = sorted((s for s in top.shapes(CONT).each() if not db.Region(s.bbox()).inside(pr).is_empty()),
                      key=lambda s: (s.bbox().center().y, s.bbox().center().x))
        if len(mine) >= 2:
            strips.append((p.bbox(), pr, mine))
    strips.sort(key=lambda t: (t[0].left, t[0].bottom))
    if op == "sd":
        if not strips:
            fail("no S/D strip with two or more Cont")
        b, pr, mine = strips[{"first": 0, "middle": len(strips) // 2, "last": -1}[args[0]]]
        s = mine[len(mine) // 2]
    else:
        pick = [t for t in strips if t[0].width() == cnt_c + cnt_a + cnt_f and t[1].count() == 1
                and t[1].interacting(gates).count() == 1]
        if not pick:
            fail("no S/D strip of width Cnt.c + Cnt.a + Cnt.f with two or more Cont")
        b, pr, mine = pick[0]
        s = mine[0]
        if args[:1] == ["short"]:
            gate_right = not (gates & db.Region(db.Box(b.right, b.bottom, b.right + 1, b.top))).is_empty()
            cut = db.Box(b.left, b.bottom, b.left + 1, b.top) if gate_right else db.Box(b.right - 1, b.bottom, b.right, b.top)
            replace(ACT, region(ACT) - db.Region(cut))
            print(f"damage: the Activ of S/D strip x {um(b.left)}..{um(b.right)} y {um(b.bottom)}..{um(b.top)} "
                  f"cut 0.001 at its {'left' if gate_right else 'right'} end")
    c = s.bbox().center()
    print(f"damage: S/D strip x {um(b.left)}..{um(b.right)} y {um(b.bottom)}..{um(b.top)}: removed the Cont at {um(c.x)},{um(c.y)} "
          f"({len(mine)} there)")
    print(f"names: S/D strip x {um(b.left)}..{um(b.right)} y {um(b.bottom)}..{um(b.top)} ({len(mine) - 1} Cont): room for 1 more, the first at *")
    top.shapes(CONT).erase(s)
elif op == "clear":
    li = ly.find_layer(int(args[0]), int(args[1]))
    if li is None or top.shapes(li).is_empty():
        fail(f"no shapes on {args[0]}/{args[1]}")
    top.shapes(li).clear()
    print(f"damage: every shape on {args[0]}/{args[1]} removed")
else:
    fail("unknown op")
ly.write(dst)
