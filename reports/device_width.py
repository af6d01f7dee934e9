"""The width a cell's devices alone would need (KLayout Python, run with $PYTHON_EXE), for the
area the sign-off report gives a bootstrapped cell without the capacitors over it.

    device_width.py GDS_DIR CELL...      prints "CELL SITES WIDTH_UM" per cell

The span in x of every shape on Activ, GatPoly and Metal1 that neither runs the whole width of
the cell nor lies within a rail's band (the rails and the tap strips under them, whole or cut
by crossings), plus the template's Activ keep-out from each edge (ACTIV_EDGE), in whole sites
(SITE_W) of config/template.env, at most the cell's own width.
"""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "config"))
from envfile import config_env  # noqa: E402

T = config_env("template")
SITE, EDGE = float(T["SITE_W"]), float(T["ACTIV_EDGE"])
RAILS, HALF = (0.0, float(T["ROW_H"]), float(T["CELL_H"])), float(T["RAIL_W"]) / 2
gds_dir, cells = sys.argv[1], sys.argv[2:]
for name in cells:
    ly = db.Layout()
    ly.read(os.path.join(gds_dir, name + ".gds"))
    top = ly.cell(name)
    w = top.dbbox_per_layer(ly.find_layer(189, 4)).width()
    x1, x2 = None, None
    for ln in ((1, 0), (5, 0), (8, 0)):
        li = ly.find_layer(*ln)
        if li is None:
            continue
        for p in db.Region(top.begin_shapes_rec(li)).merged().each():
            b = p.bbox().to_dtype(ly.dbu)
            if b.width() >= 0.99 * w or any(r - HALF <= b.bottom and b.top <= r + HALF for r in RAILS):
                continue
            x1 = b.left if x1 is None else min(x1, b.left)
            x2 = b.right if x2 is None else max(x2, b.right)
    span = 0.0 if x1 is None else x2 - x1
    sites = min(round(w / SITE), max(1, math.ceil(round((span + 2 * EDGE) / SITE, 6))))
    print(f"{name} {sites} {sites * SITE:.2f}")
