"""On-grid Via1 access points of each signal pin of built cells (KLayout Python).

    $PYTHON_EXE pin_access.py GDS_DIR CELL...

A pin is the merged Metal1 (8/0) polygon under its label (8/25). An access point is a point on
the routing grid, x = k * SITE_W (the Metal2 tracks, inside the cell) and y = k * 0.42 (the
Metal1 tracks), where a Via1's Metal1 enclosure, 0.29 x 0.21 um in either orientation, lies
wholly on that polygon, with no Metal2 over it. Supply pins (VDD, VSS) are left out. Prints each
pin's points and its distinct x positions; exits 1 if a signal pin has fewer than two."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "config"))
from envfile import config_env  # noqa: E402

T = config_env("template")
SITE, H = float(T["SITE_W"]), float(T["CELL_H"])
TRACK_Y = 0.42
ENCL = ((0.29, 0.21), (0.21, 0.29))
gds_dir, cells = sys.argv[1], sys.argv[2:]
bad = 0
for name in cells:
    ly = db.Layout()
    ly.read(os.path.join(gds_dir, name + ".gds"))
    top = ly.cell(name)
    dbu = ly.dbu
    m1 = db.Region(top.begin_shapes_rec(ly.layer(8, 0))).merged()
    m2 = db.Region(top.begin_shapes_rec(ly.layer(10, 0)))
    w = top.dbbox_per_layer(ly.layer(189, 4)).width()
    pins = {}
    for s in top.shapes(ly.layer(8, 25)).each():
        if s.is_text() and s.text_string not in ("VDD", "VSS"):
            pins.setdefault(s.text_string, []).append(db.Point(s.text_pos.x, s.text_pos.y))
    for pin, pts in sorted(pins.items()):
        polys = db.Region([p for p in m1.each() if any(p.inside(pt) or p.bbox().contains(pt) and p.inside(pt) for pt in pts)])
        access = []
        k = 1
        while k * SITE < w - 1e-6:
            x = k * SITE
            j = 0
            while j * TRACK_Y <= H + 1e-6:
                y = j * TRACK_Y
                for ex, ey in ENCL:
                    box = db.Region(db.DBox(x - ex / 2, y - ey / 2, x + ex / 2, y + ey / 2).to_itype(dbu))
                    if (box - polys).is_empty() and (box & m2).is_empty():
                        access.append((round(x, 3), round(y, 3)))
                        break
                j += 1
            k += 1
        xs = sorted({a[0] for a in access})
        ok = len(xs) >= 2
        bad += not ok
        print(f"{name} {pin}: {len(access)} points at x {' '.join(f'{x:g}' for x in xs)}"
              f" (e.g. {' '.join(f'({x:g},{y:g})' for x, y in access[:4])}){'' if ok else '  FEWER THAN TWO x'}")
sys.exit(1 if bad else 0)
