"""Print one cell's delay tables from a Liberty file, one index point a line, for char/resim.sh:
    lib_table.py <lib> <cell>   ->   "<nom_voltage>" then "i j slew_ns load_pF cell_rise cell_fall"
Only reads the file; the re-simulation itself is ngspice (char/resim_bench.sp.in)."""
import sys

from liberty.parser import parse_liberty

libfile, cell = sys.argv[1:3]
with open(libfile) as f:
    lib = parse_liberty(f.read())
print("nom_voltage %s" % lib["nom_voltage"])
cells = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell]
if not cells:
    sys.exit("lib_table: no cell %s in %s" % (cell, libfile))
timing = [t for p in cells[0].get_groups("pin") for t in p.get_groups("timing")]
if len(timing) != 1:
    sys.exit("lib_table: %s has %d timing arcs, expected 1" % (cell, len(timing)))
rise, fall = timing[0].get_group("cell_rise"), timing[0].get_group("cell_fall")
slews, loads = rise.get_array("index_1")[0], rise.get_array("index_2")[0]
vr, vf = rise.get_array("values"), fall.get_array("values")
if list(fall.get_array("index_1")[0]) != list(slews) or list(fall.get_array("index_2")[0]) != list(loads):
    sys.exit("lib_table: cell_rise and cell_fall axes differ")
for i, s in enumerate(slews):
    for j, c in enumerate(loads):
        print("%d %d %.6g %.6g %.6g %.6g" % (i, j, s, c, vr[i][j], vf[i][j]))
