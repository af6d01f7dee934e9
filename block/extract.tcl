# Magic: extract the merged fl_block GDS into a SPICE netlist for netgen (LVS only, no parasitics).
# Input and output names come from the environment (block/run.sh).
gds readonly true
gds read $::env(LVS_GDS)
load fl_block
select top cell
extract path $::env(LVS_DIR)
extract all
ext2spice lvs
ext2spice -p $::env(LVS_DIR) -o $::env(LVS_DIR)/fl_block_layout.spice
quit -noprompt
