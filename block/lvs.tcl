# netgen: the extracted fl_block against the block netlist built from the cell schematics
# (OpenROAD's powered Verilog + flboost SPICE subcircuits). netgen exits 0 on a mismatch:
# block/run.sh greps the verdict in the report.
set dir $::env(LVS_DIR)
set ref [readnet spice $::env(FL_SPICE)]
readnet verilog $::env(LVS_PG_V) $ref
lvs [list $dir/fl_block_layout.spice fl_block] [list $ref fl_block] $::env(NETGEN_SETUP) $dir/lvs.rpt -json
