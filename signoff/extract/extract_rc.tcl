# Magic: parasitic extraction of one cell: every coupling/ground capacitance (cthresh 0)
# and wire/contact resistance (extresist), as a flat .subckt for ngspice.
# Environment: CELL, MAG_DIR (where <CELL>.mag lives), OUT_DIR (written).
set cell   $env(CELL)
set outdir $env(OUT_DIR)
path search $env(MAG_DIR)
load $cell
select top cell
extract path $outdir
# extresist needs the resistance classes in the .ext and a .sim/.nodes view of the cell.
extract do resistance
extract all
ext2sim labels on
ext2sim -p $outdir
# Split nets whose resistance adds more than 1/10 of the device delay (Magic's usual choice).
extresist tolerance 10
extresist all
# Flat device list as in LVS, then keep all C (cthresh 0) and read the .res.ext back (R).
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p $outdir -o $outdir/$cell.rc.spice
quit -noprompt
