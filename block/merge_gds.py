# Merge the routed fl_block DEF with the flboost cell GDS into one GDS (KLayout Python).
# Usage: $PYTHON_EXE merge_gds.py <def> <out.gds> <layer.map> <tech.lef> <cells.lef> <cell.gds>...
# Fails (exit 1) if a placed cell has no GDS: an empty abstract would pass DRC for nothing.
import sys
import pya

def_file, out_gds, layer_map, tech_lef, cells_lef = sys.argv[1:6]
cell_gds = sys.argv[6:]

opts = pya.LoadLayoutOptions()
cfg = opts.lefdef_config
cfg.map_file = layer_map
cfg.lef_files = [tech_lef, cells_lef]
cfg.read_lef_with_def = False
# cells come from their GDS (FOREIGN name = cell name), never from the LEF abstract
cfg.macro_layout_files = cell_gds
cfg.macro_resolution_mode = 2
opts.lefdef_config = cfg

ly = pya.Layout()
ly.read(def_file, opts)
top = ly.top_cells()
if len(top) != 1:
    sys.exit(f"merge: expected one top cell, got {[c.name for c in top]}")
top = top[0]

# every cell placed in the block (vias aside) must be the drawn cell, with its Metal1 rails
metal1 = ly.find_layer(8, 0)
missing = []
for ci in top.each_child_cell():
    c = ly.cell(ci)
    if c.name.startswith("VIA_"):
        continue
    if metal1 is None or c.begin_shapes_rec(metal1).at_end():
        missing.append(c.name)
if missing:
    sys.exit(f"merge: no layout for {sorted(set(missing))}")

# The DEF pins land on <layer>/2 (pin) with their names on <layer>/25 (text), as the kit's
# cells carry them; nothing else of the DEF reader's bookkeeping goes to the mask layers.
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if (info.layer, info.datatype) in ((189, 4), (63, 0)):
        ly.clear_layer(li)

ly.write(out_gds)
print(f"merge: {top.name} with {sum(1 for _ in top.each_inst())} instances -> {out_gds}")
