#!/usr/bin/env python3
"""CDL view of the library for the kit's KLayout LVS, written from the cells' schematics.

    make_cdl.py CELL_TABLE CELLS_DIR OUT.cdl

The schematics (cells/<cell>/<cell>.spice) instantiate the kit's device subcircuits as X lines,
which the kit's LVS reads as calls of subcircuits it does not have: no devices at all. Here each
cell becomes a .SUBCKT with its pins in the schematic's order and a *.PININFO line (inputs,
outputs, then the supplies, as the kit's sg13g2_stdcell.cdl), each MOS an M line in the kit's
CDL form (model after the four nets, then m w l ng; w the total of the fingers) and each
cap_cmim a C line in the form the kit's LVS reader takes (custom_reader.lvs: model after the two
plates, then w l m). Any other line in a schematic stops the run (exit 2, no file): a device
the CDL would leave out must not read as a smaller cell.
"""
import os
import sys

# the kit is IHP SG13G2 only (the shell may say otherwise)
os.environ["PDK"] = "ihp-sg13g2"

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAP = ("cap_cmim",)
SUPPLIES = ("VDD", "VSS")


class CdlError(Exception):
    pass


def si(text):
    """A SPICE number with its scale suffix, in base units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    t = text.strip().lower()
    if t and t[-1] in scale:
        return float(t[:-1]) * scale[t[-1]]
    return float(t)


def length(value):
    """A length as the kit's CDL writes it: nanometres under 1 um (740.00n), else micrometres
    with two decimals, or three when two would round (1.155u) or it is whole (1.000u)."""
    v = si(value)
    if v <= 0:
        raise CdlError(f"length {value} is not positive")
    if v < 1e-6:
        return f"{v * 1e9:.2f}n"
    um = v * 1e6
    if abs(um - round(um)) < 1e-9 or abs(um * 100 - round(um * 100)) > 1e-6:
        return f"{um:.3f}u"
    return f"{um:.2f}u"


def read_table(path):
    """cells/CELLS: {cell: (inputs, outputs)} in the table's order."""
    cells = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if len(w) < 4:
                raise CdlError(f"{path}: row '{line.strip()}' has no input / output columns")
            cells[w[0]] = ([p for p in w[2].split(",") if p != "-"], [p for p in w[3].split(",") if p != "-"])
    if not cells:
        raise CdlError(f"{path}: no cells")
    return cells


def params(words, where):
    out = {}
    for w in words:
        if "=" not in w:
            raise CdlError(f"{where}: '{w}' after the model is no key=value")
        k, v = w.split("=", 1)
        out[k.lower()] = v
    return out


def device(words, where):
    """One X line of a schematic as its CDL line."""
    model_at = next((i for i, w in enumerate(words) if i > 0 and "=" not in w and w.lower() in MOS + CAP), None)
    if model_at is None:
        raise CdlError(f"{where}: '{' '.join(words)}' calls no device of the kit known here ({', '.join(MOS + CAP)})")
    name, nets, model, p = words[0][1:], words[1:model_at], words[model_at].lower(), params(words[model_at + 1:], where)
    if model in MOS:
        if len(nets) != 4 or not {"w", "l"} <= p.keys() or set(p) - {"w", "l", "ng", "m"}:
            raise CdlError(f"{where}: MOS '{' '.join(words)}' wants d g s b and w, l (ng, m)")
        ng, m = int(p.get("ng", "1")), int(p.get("m", "1"))
        name = name if name[:1].upper() == "M" else "M" + name
        return f"{name} {' '.join(nets)} {model} m={m} w={length(p['w'])} l={length(p['l'])} ng={ng}"
    if len(nets) != 2 or not {"w", "l"} <= p.keys() or set(p) - {"w", "l", "m"}:
        raise CdlError(f"{where}: cap_cmim '{' '.join(words)}' wants plus minus and w, l (m)")
    name = name if name[:1].upper() == "C" else "C" + name
    return f"{name} {' '.join(nets)} {model} w={length(p['w'])} l={length(p['l'])} m={int(p.get('m', '1'))}"


def cell_cdl(cell, inputs, outputs, path):
    lines, pins, body, ended = [], None, [], False
    with open(path) as f:
        text = f.read()
    joined = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + s[1:])
        else:
            joined.append((n, s))
    for n, s in joined:
        where = f"{path}:{n}"
        if not s or s.startswith("*"):
            continue
        w = s.split()
        key = w[0].lower()
        if key == ".subckt":
            if pins is not None or len(w) < 2 or w[1] != cell:
                raise CdlError(f"{where}: a .subckt other than the one of {cell}")
            pins = [p for p in w[2:] if "=" not in p]
        elif key == ".ends":
            if pins is None or ended:
                raise CdlError(f"{where}: .ends outside {cell}'s .subckt")
            ended = True
        elif key[0] == "x" and pins is not None and not ended:
            body.append(device(w, where))
        else:
            raise CdlError(f"{where}: '{s}' is no line this generator can write as CDL")
    if pins is None or not ended:
        raise CdlError(f"{path}: no whole .subckt {cell} ... .ends")
    known = set(inputs) | set(outputs) | set(SUPPLIES)
    unknown = [p for p in pins if p not in known]
    missing = [p for p in known if p not in pins]
    if unknown or missing:
        raise CdlError(f"{path}: pins {pins} against cells/CELLS (in {inputs}, out {outputs}, {list(SUPPLIES)}): "
                       f"unknown {unknown}, missing {missing}")
    info = [f"{p}:I" for p in inputs] + [f"{p}:O" for p in outputs] + [f"{p}:B" for p in SUPPLIES]
    lines.append(f".SUBCKT {cell} {' '.join(pins)}")
    lines.append(f"*.PININFO {' '.join(info)}")
    lines.extend(body)
    lines.append(".ENDS")
    return lines


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    table, cells_dir, out = argv[1:]
    try:
        cells = read_table(table)
        text = ["* flboost CDL for the kit's KLayout LVS (signoff/cdl/make_cdl.py, from",
                "* cells/<cell>/<cell>.spice in cells/CELLS order); do not edit."]
        for cell, (inputs, outputs) in cells.items():
            text += ["", "*" * 72, f"* Cell Name:    {cell}", "*" * 72, ""]
            text += cell_cdl(cell, inputs, outputs, os.path.join(cells_dir, cell, cell + ".spice"))
    except (CdlError, OSError, ValueError) as e:
        print(f"make_cdl: {e}", file=sys.stderr)
        return 2
    tmp = out + ".new"
    with open(tmp, "w") as f:
        f.write("\n".join(text) + "\n")
    os.replace(tmp, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
