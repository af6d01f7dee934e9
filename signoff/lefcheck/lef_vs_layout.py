# LEF-vs-layout check (KLayout Python, run with $PYTHON_EXE): every pin shape of the LEF must
# lie on the layout's Metal1 of the same net, every pin label of the layout must sit under a
# LEF shape of its pin, pin sets must agree, and SIZE must equal the prBoundary.
# Usage: lef_vs_layout.py <lef> <gds_dir> cell...   (exit 1 on any miss)
import sys
import klayout.db as db

lef_path, gds_dir, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
LAYERS = {"Metal1": (8, 0)}
LABEL = (8, 25)
BOUNDARY = (189, 4)


def read_lef(path):
    """Return {macro: {"size": (w, h), "pins": {name: [(layer, (x1, y1, x2, y2))]}}}."""
    macros, macro, pin, layer = {}, None, None, None
    for line in open(path):
        t = line.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = macros.setdefault(t[1], {"size": None, "pins": {}})
        elif macro is not None and t[0] == "SIZE":
            macro["size"] = (float(t[1]), float(t[3]))
        elif macro is not None and t[0] == "PIN":
            pin = macro["pins"].setdefault(t[1], [])
        elif t[0] == "OBS":
            pin = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin is not None:
            pin.append((layer, tuple(float(v) for v in t[1:5])))
        elif t[0] == "END" and macro is not None and len(t) > 1 and t[1] in macro["pins"]:
            pin = None
    return macros


errors = []
macros = read_lef(lef_path)
for cell in cells:
    if cell not in macros:
        errors.append(f"{cell}: no MACRO in {lef_path}")
        continue
    m = macros[cell]
    ly = db.Layout()
    ly.read(f"{gds_dir}/{cell}.gds")
    top = ly.cell(cell)
    bnd = top.dbbox_per_layer(ly.find_layer(*BOUNDARY))
    if m["size"] is None or abs(bnd.width() - m["size"][0]) > 1e-4 or abs(bnd.height() - m["size"][1]) > 1e-4:
        errors.append(f"{cell}: LEF SIZE {m['size']} != prBoundary {bnd.width()} x {bnd.height()}")
    metal = db.Region(top.begin_shapes_rec(ly.find_layer(*LAYERS["Metal1"])))
    metal.merge()
    labels = {}
    for s in top.shapes(ly.find_layer(*LABEL)).each():
        if s.is_text():
            labels.setdefault(s.text_string, []).append(db.Point(s.text_pos.x, s.text_pos.y))
    if set(labels) != set(m["pins"]):
        errors.append(f"{cell}: layout pins {sorted(labels)} != LEF pins {sorted(m['pins'])}")
    for name, shapes in m["pins"].items():
        pts = labels.get(name, [])
        # the net: merged Metal1 polygons under this pin's labels
        net = db.Region([p for p in metal.each() if any(p.inside(pt) for pt in pts)])
        lef_region = db.Region()
        for layer, (x1, y1, x2, y2) in shapes:
            box = db.DBox(x1, y1, x2, y2).to_itype(ly.dbu)
            lef_region.insert(box)
            if layer not in LAYERS:
                errors.append(f"{cell}/{name}: LEF pin on {layer}, expected Metal1")
            elif not (db.Region(box) - net).is_empty():
                errors.append(f"{cell}/{name}: LEF rect {x1} {y1} {x2} {y2} is not on the pin's Metal1")
        for pt in pts:
            if not any(p.inside(pt) for p in lef_region.merged().each()):
                errors.append(f"{cell}/{name}: layout label at {pt.x*ly.dbu},{pt.y*ly.dbu} not under a LEF shape")

for e in errors:
    print("MISS", e)
print(f"lef_vs_layout: {len(cells)} cells, {len(errors)} misses")
sys.exit(1 if errors else 0)
