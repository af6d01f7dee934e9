"""The verdict of one run of the kit's KLayout LVS, read from its report (the .lvsdb).

    lvsdb_verdict.py LVSDB CELL

Prints "match", "mismatch" or "error" on its first line, then one line per reason (a pair not
matched, an error entry of the comparison's log such as the strict port check's), and the
layout's top-level pins that pair with no schematic pin ("unpaired layout pin NAME": the
labels on internal nets, which KLayout makes ports of the extracted cell). Exit 0 on match,
1 on mismatch, 2 when the report cannot be read or holds no pair for CELL (never a match).
Run with the kit's KLayout Python ($PYTHON_EXE).
"""
import os
import re
import sys

# the kit is IHP SG13G2 only (the shell may say otherwise)
os.environ["PDK"] = "ihp-sg13g2"

import klayout.db as db

# The comparison's log entries (M(E|W|I B('message'))): the Python API of KLayout 0.30 does not
# give them, and the kit's strict port check (flag_missing_ports) writes its findings only there.
LOG_ENTRY = re.compile(r"M\(([EWI])\s+B\('((?:\\.|[^'\\])*)'\)")


def name(obj):
    return obj.expanded_name() if obj is not None else "-"


def main(argv):
    if len(argv) != 3:
        print("error\nusage: lvsdb_verdict.py LVSDB CELL")
        return 2
    path, cell = argv[1], argv[2]
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as e:  # KLayout raises RuntimeError on a garbled file
        print(f"error\ncannot read {path}: {e}")
        return 2
    xref = lvs.xref()
    if xref is None:
        print(f"error\n{path} holds no cross-reference (no comparison ran)")
        return 2
    pairs = list(xref.each_circuit_pair())
    top = [cp for cp in pairs if cell.lower() in (c.name.lower() for c in (cp.first(), cp.second()) if c is not None)]
    if not top:
        print(f"error\nno circuit {cell} in {path}")
        return 2
    bad, notes = [], []
    for cp in pairs:
        a, b = cp.first(), cp.second()
        if a is None or b is None:
            bad.append(f"circuit {a.name if a else '-'} / {b.name if b else '-'}: on one side only")
        elif cp.status() != db.NetlistCrossReference.Match:
            bad.append(f"circuit {a.name} / {b.name}: {cp.status()}")
        for kind, each in (("pin", xref.each_pin_pair), ("net", xref.each_net_pair), ("device", xref.each_device_pair)):
            for p in each(cp):
                if kind == "pin" and p.second() is None and p.first() is not None:
                    notes.append(f"unpaired layout pin {name(p.first())}")
                    continue
                if p.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning) \
                        or p.first() is None or p.second() is None:
                    bad.append(f"{kind} {name(p.first())} / {name(p.second())}: {p.status()}")
    a, b = top[0].first(), top[0].second()
    na = len(list(a.each_device())) if a is not None else 0
    nb = len(list(b.each_device())) if b is not None else 0
    if a is not None and b is not None and nb == 0 and na > 0:
        bad.append(f"schematic {b.name} holds no device, the layout {na}")
    with open(path, errors="replace") as f:
        for sev, msg in LOG_ENTRY.findall(f.read()):
            (bad if sev == "E" else notes).append(f"log {'error' if sev == 'E' else 'warning' if sev == 'W' else 'info'}: {msg}")
    print("mismatch" if bad else "match")
    for line in bad + notes:
        print(line)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
