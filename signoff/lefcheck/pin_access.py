"""On-grid access points of every signal pin of a LEF (KLayout Python, run with $PYTHON_EXE).

    pin_access.py TECH_LEF CELL_LEF MIN [MACRO ...]

An access point of a pin is a crossing of a Metal2 routing track (vertical, x = OFFSET + k PITCH
of the tech LEF's Metal2, from the cell origin: cells sit on the site grid, whose width is that
pitch) and a Metal1 track (horizontal, y = OFFSET + k PITCH of Metal1; the double row is a whole
number of them) where one of the tech LEF's Via1 vias (any of its DEFAULT Via1_* definitions)
lands with its whole Metal1 enclosure on the pin's Metal1 and its Metal2 pad at least the
Metal2 space away from every other Metal2 shape of the macro (OBS or another pin). Pins on
other layers than Metal1 and supply pins are not counted.
Prints per macro and pin the points found ("MACRO PIN N x,y ..."); exits 1 if a signal pin of
a macro named (all macros when none is named) has fewer than MIN points.
"""
import re
import sys

import klayout.db as db

DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Box(round(float(x1) / DBU), round(float(y1) / DBU), round(float(x2) / DBU), round(float(y2) / DBU))


def tech(path):
    """Metal1/Metal2 pitch and offset, Metal2 space, and the Via1 variants as (M1 box, M2 box)
    around the origin."""
    text = open(path).read()
    layers = {}
    for m in re.finditer(r"^LAYER\s+(Metal[12])\s*$(.*?)^END\s+\1", text, re.S | re.M):
        body = m.group(2)
        layers[m.group(1)] = {
            "pitch": float(re.search(r"^\s*PITCH\s+([0-9.]+)", body, re.M).group(1)),
            "offset": float(re.search(r"^\s*OFFSET\s+([0-9.]+)", body, re.M).group(1)),
            "space": float(re.search(r"WIDTH\s+0\.00\s+([0-9.]+)", body).group(1)),
        }
    vias = []
    for m in re.finditer(r"^Via\s+(Via1_\w+)\s+DEFAULT(.*?)^\s*END\s+\1", text, re.S | re.M | re.I):
        shapes = {}
        for lm in re.finditer(r"LAYER\s+(\w+)\s*;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", m.group(2)):
            shapes[lm.group(1)] = box(*lm.group(2, 3, 4, 5))
        if "Metal1" in shapes and "Metal2" in shapes:
            vias.append((m.group(1), shapes["Metal1"], shapes["Metal2"]))
    if set(layers) != {"Metal1", "Metal2"} or not vias:
        sys.exit(f"pin_access: no Metal1/Metal2 tracks or no Via1 in {path}")
    return layers, vias


def macros(path):
    """{macro: {"size": (w, h), "pins": {name: {"use": use, "shapes": {layer: Region}}}, "obs": {layer: Region}}}"""
    out, mac, pin, where, layer = {}, None, None, None, None
    for line in open(path):
        t = line.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "MACRO":
            mac = out.setdefault(t[1], {"size": None, "pins": {}, "obs": {}})
        elif mac is None:
            continue
        elif t[0] == "SIZE":
            mac["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = mac["pins"].setdefault(t[1], {"use": "SIGNAL", "shapes": {}})
            where = pin["shapes"]
        elif t[0] == "USE" and pin is not None:
            pin["use"] = t[1]
        elif t[0] == "OBS":
            pin, where = None, mac["obs"]
        elif t[0] == "LAYER" and where is not None:
            layer = t[1]
        elif t[0] == "RECT" and where is not None:
            where.setdefault(layer, db.Region()).insert(box(*t[1:5]))
        elif t[0] == "END" and len(t) > 1 and (t[1] == "OBS" or (pin is not None and t[1] not in ("PORT",))):
            if t[1] == "OBS" or (pin is not None and t[1] in mac["pins"]):
                pin, where = None, None
    return out


def access_points(mac, name, layers, vias):
    m1, m2 = layers["Metal1"], layers["Metal2"]
    pin = mac["pins"][name]["shapes"].get("Metal1", db.Region()).merged()
    others = db.Region()
    others += mac["obs"].get("Metal2", db.Region())
    for other, p in mac["pins"].items():
        if other != name:
            others += p["shapes"].get("Metal2", db.Region())
    space = round(m2["space"] / DBU)
    w, h = mac["size"]
    pts = []
    k = 0
    while m2["offset"] + k * m2["pitch"] <= w + 1e-9:
        x = m2["offset"] + k * m2["pitch"]
        j = 0
        while m1["offset"] + j * m1["pitch"] <= h + 1e-9:
            y = m1["offset"] + j * m1["pitch"]
            at = db.Trans(round(x / DBU), round(y / DBU))
            for _, v1, v2 in vias:
                if (db.Region(v1.transformed(at)) - pin).is_empty() and \
                   (others & db.Region(v2.transformed(at).enlarged(space - 1, space - 1))).is_empty():
                    pts.append((round(x, 3), round(y, 3)))
                    break
            j += 1
        k += 1
    return pts


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    layers, vias = tech(sys.argv[1])
    lib = macros(sys.argv[2])
    need = int(sys.argv[3])
    names = sys.argv[4:] or sorted(lib)
    bad = 0
    for name in names:
        if name not in lib:
            print(f"MISS {name}: no MACRO in {sys.argv[2]}")
            bad += 1
            continue
        mac = lib[name]
        for pn, p in mac["pins"].items():
            if p["use"] in ("POWER", "GROUND"):
                continue
            pts = access_points(mac, pn, layers, vias)
            ok = len(pts) >= need
            bad += not ok
            print(f"{'ok  ' if ok else 'MISS'} {name} {pn} {len(pts)} " + " ".join(f"{x:g},{y:g}" for x, y in pts))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
