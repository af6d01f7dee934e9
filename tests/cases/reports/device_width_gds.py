"""Write the small cells of device_width_cells.txt as GDS files (one per cell, NAME.gds) for
tests/test_reports.sh (KLayout Python, run with $PYTHON_EXE).

    device_width_gds.py CELLS_TXT OUT_DIR
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "config"))
from envfile import config_env  # noqa: E402

T = config_env("template")
SITE, ROW_H, CELL_H, RAIL = float(T["SITE_W"]), float(T["ROW_H"]), float(T["CELL_H"]), float(T["RAIL_W"])
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
spec, out = sys.argv[1], sys.argv[2]
os.makedirs(out, exist_ok=True)


def write(name, ly):
    if ly is not None:
        ly.write(os.path.join(out, name + ".gds"))


name, ly, top = None, None, None
for line in open(spec):
    f = line.split()
    if not f or f[0].startswith("#") or f[0] == "expect":
        continue
    if f[0] == "cell":
        write(name, ly)
        name, w = f[1], int(f[2]) * SITE
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(name)
        top.shapes(ly.layer(189, 4)).insert(db.DBox(0, 0, w, CELL_H))
        for y in (0.0, ROW_H, CELL_H):
            top.shapes(ly.layer(*LAYERS["Metal1"])).insert(db.DBox(0, y - RAIL / 2, w, y + RAIL / 2))
    elif f[0] == "box":
        x1, y1, x2, y2 = map(float, f[2:6])
        top.shapes(ly.layer(*LAYERS[f[1]])).insert(db.DBox(x1, y1, x2, y2))
    else:
        sys.exit(f"device_width_gds.py: unknown line: {line.strip()}")
write(name, ly)
