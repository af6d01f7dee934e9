"""Write damaged inputs for tests/test_xor.sh from the kit's GDS (at test time, never committed).

    $PYTHON_EXE make_traced.py KIT_GDS KIT_CELL OUT_DIR

OUT_DIR/fl_renamed.gds    the kit cell as it is, renamed                    (must be caught)
OUT_DIR/fl_lower_row.gds  double-height cell: the kit cell in the lower row,
                          two sites in, other shapes beside and above it    (must be caught)
OUT_DIR/fl_upper_row.gds  double-height cell: the kit cell mirrored into the
                          upper row (VDD in the middle), shapes beside it   (must be caught)
OUT_DIR/fl_nudged.gds     the kit cell with one GatPoly shape moved 10 nm    (must pass: the
                          control that shows the XOR is not blind)
"""
import sys

import klayout.db as db

ROW = 3780      # kit row height, dbu (1 nm)
SITE = 480
BOUNDARY = (189, 4)
METAL1 = (8, 0)
GATPOLY = (5, 0)


def flat_copy(kit, cell_name, out_name, trans=db.Trans()):
    """New layout holding the kit cell flattened into out_name, transformed."""
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(out_name)
    src = kit.cell(cell_name)
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        dst = layout.layer(info)
        top.shapes(dst).insert(db.Region(src.begin_shapes_rec(li)).transformed(trans))
    return layout, top


def set_boundary(layout, top, box):
    li = layout.layer(*BOUNDARY)
    top.shapes(li).clear()
    top.shapes(li).insert(box)


def main():
    kit_gds, cell_name, out = sys.argv[1:4]
    kit = db.Layout()
    kit.read(kit_gds)
    w = kit.cell(cell_name).bbox_per_layer(kit.find_layer(*BOUNDARY)).width()

    layout, _ = flat_copy(kit, cell_name, "fl_renamed")
    layout.write(f"{out}/fl_renamed.gds")

    # Lower row, two sites in; a Metal1 strap beside it and one in the upper row.
    layout, top = flat_copy(kit, cell_name, "fl_lower_row", db.Trans(2 * SITE, 0))
    m1 = layout.layer(*METAL1)
    top.shapes(m1).insert(db.Box(0, 1000, 400, 2000))
    top.shapes(m1).insert(db.Box(SITE, ROW + 1000, SITE + 400, ROW + 2000))
    set_boundary(layout, top, db.Box(0, 0, w + 3 * SITE, 2 * ROW))
    layout.write(f"{out}/fl_lower_row.gds")

    # Upper row: mirrored about the x axis (M0) so its VDD rail lies on the middle rail.
    layout, top = flat_copy(kit, cell_name, "fl_upper_row", db.Trans(db.Trans.M0, db.Vector(SITE, 2 * ROW)))
    m1 = layout.layer(*METAL1)
    top.shapes(m1).insert(db.Box(w + SITE + 40, 1000, w + SITE + 400, 2000))
    set_boundary(layout, top, db.Box(0, 0, w + 2 * SITE, 2 * ROW))
    layout.write(f"{out}/fl_upper_row.gds")

    # Control: one GatPoly polygon moved by 10 nm.
    layout, top = flat_copy(kit, cell_name, "fl_nudged")
    gp = layout.layer(*GATPOLY)
    shapes = top.shapes(gp)
    first = next(iter(shapes.each()))
    moved = first.polygon.moved(10, 0)
    shapes.erase(first)
    shapes.insert(moved)
    layout.write(f"{out}/fl_nudged.gds")


if __name__ == "__main__":
    main()
