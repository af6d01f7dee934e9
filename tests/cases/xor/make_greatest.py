"""Write small inputs for the greatest similarity of signoff/xor/xor_kit.py (tests/test_xor.sh,
section 3), at test time, never committed.

    $PYTHON_EXE make_greatest.py OUT_DIR

Kit libraries of three cells each (1.92 x 3.78 um, Metal1 only), in both orders:
OUT_DIR/kit_first.gds   k96 k93 k90    OUT_DIR/kit_last.gds    k90 k93 k96
OUT_DIR/kit_in_first.gds k94 k93 k90   OUT_DIR/kit_in_last.gds k90 k93 k94
and our cells:
OUT_DIR/fl_one.gds         one window: a Metal1 box R of 1.000 x 0.960 um
OUT_DIR/fl_wide_first.gds  two windows wide: R in the left window, a box of 1.000 x 0.900 um
                           in the right one
OUT_DIR/fl_wide_last.gds   the same with R in the right window
Each kit cell kNN holds one Metal1 box 1.000 um wide that contains R, of a height that makes
the similarity to R area(R) / area(box): k96 1.000 um (0.9600), k94 1.021 (0.9403), k93 1.032
(0.9302), k90 1.067 (0.8997). No shift or orientation shares more than R whole with a box no
smaller, so these are the greatest values; the 0.900 box gives at most 0.900.
"""
import sys

import klayout.db as db

W, H = 1920, 3780          # the kit cells' box, dbu (1 nm)
BOUNDARY = (189, 4)
METAL1 = (8, 0)
R = db.Box(460, 1400, 1460, 2360)
HEIGHT = {"k96": 1000, "k94": 1021, "k93": 1032, "k90": 1067}


def write(path, cells):
    """cells: [(name, width, [Metal1 boxes])], each a top cell with its prBoundary."""
    layout = db.Layout()
    layout.dbu = 0.001
    bnd, m1 = layout.layer(*BOUNDARY), layout.layer(*METAL1)
    for name, width, boxes in cells:
        cell = layout.create_cell(name)
        cell.shapes(bnd).insert(db.Box(0, 0, width, H))
        for b in boxes:
            cell.shapes(m1).insert(b)
    layout.write(path)


def kit_cell(name):
    h = HEIGHT[name]
    y1 = R.bottom - (h - R.height()) // 2
    return name, W, [db.Box(R.left, y1, R.right, y1 + h)]


def main():
    out = sys.argv[1]
    for path, names in (("kit_first", "k96 k93 k90"), ("kit_last", "k90 k93 k96"),
                        ("kit_in_first", "k94 k93 k90"), ("kit_in_last", "k90 k93 k94")):
        write(f"{out}/{path}.gds", [kit_cell(n) for n in names.split()])
    lesser = db.Box(R.left, R.bottom, R.right, R.bottom + 900)
    write(f"{out}/fl_one.gds", [("fl_one", W, [R])])
    write(f"{out}/fl_wide_first.gds", [("fl_wide_first", 2 * W, [R, lesser.moved(W, 0)])])
    write(f"{out}/fl_wide_last.gds", [("fl_wide_last", 2 * W, [lesser, R.moved(W, 0)])])


if __name__ == "__main__":
    main()
