# Magic: extract one cell for LVS (devices and connectivity, no parasitics).
# Environment: CELL, MAG_DIR (where <CELL>.mag lives), OUT_DIR (written).
set cell   $env(CELL)
set outdir $env(OUT_DIR)
path search $env(MAG_DIR)
load $cell
select top cell
# Keep .ext files out of the source and build/mag folders.
extract path $outdir
extract all
# LVS style: flat device list, no parasitic R or C, ports in 'port make' order.
ext2spice lvs
ext2spice -p $outdir -o $outdir/$cell.lvs.spice
quit -noprompt
