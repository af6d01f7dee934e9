"""DRC edge damage (tests/test_drc.sh): add the Metal1 boxes of an edge table (tests/test_drc.sh writes it from the cells' marks m1_gap, m1_gap_ok) for one cell
and check that each leaves the gap its row states (so a moved layout cannot make the case
silently miss its edge).
    $PYTHON_EXE m1_edge_cuts.py <in.gds> <out.gds> <cell> <edges.txt>
Prints one line per box with the measured gap; exits 1 if a box has no row or a gap is off."""
import sys

import klayout.db as db

src, dst, cell, table = sys.argv[1:5]
rows = [line.split() for line in open(table) if line.strip() and not line.startswith("#")]
rows = [r for r in rows if r[0] == cell]
if not rows:
    sys.exit(f"m1_edge_cuts: no row for {cell} in {table}")
ly = db.Layout()
ly.read(src)
top = ly.cell(cell)
m1 = ly.layer(8, 0)
boxes = [db.DBox(*(float(v) for v in r[3:7])) for r in rows]
for b in boxes:
    top.shapes(m1).insert(b)
metal = db.Region(top.begin_shapes_rec(m1)).merged()
near = round(0.25 / ly.dbu)
bad = 0
for r, b in zip(rows, boxes):
    # the smallest space (or notch) with an edge on this box's outline
    on_box = b.to_itype(ly.dbu).enlarged(1, 1)
    gaps = [ep.distance() * ly.dbu for ep in metal.space_check(near).each()
            if on_box.touches(ep.first.bbox()) or on_box.touches(ep.second.bbox())]
    gap = min(gaps) if gaps else None
    ok = gap is not None and abs(gap - float(r[2])) < 0.0005
    bad += not ok
    print(f"{cell} {r[1]} box {' '.join(r[3:7])}: gap {gap and round(gap, 4)} um (row says {r[2]}){'' if ok else '  WRONG'}")
ly.write(dst)
sys.exit(1 if bad else 0)
