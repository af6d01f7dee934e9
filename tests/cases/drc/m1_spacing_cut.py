# DRC damage: widen one Metal1 shape of a cell so its space to a neighbour falls below M1.b
# (0.18 um). KLayout Python: copy_gds cell box  -> writes the damaged copy.
# Usage: m1_spacing_cut.py <in.gds> <out.gds> <cell> x1 y1 x2 y2   (box in microns, Metal1 8/0)
import sys
import klayout.db as db

src, dst, cell = sys.argv[1], sys.argv[2], sys.argv[3]
x1, y1, x2, y2 = (float(v) for v in sys.argv[4:8])
ly = db.Layout()
ly.read(src)
ly.cell(cell).shapes(ly.layer(8, 0)).insert(db.DBox(x1, y1, x2, y2))
ly.write(dst)
