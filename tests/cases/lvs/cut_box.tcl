# LVS damage: erase one layer inside one box (microns) of a cell and save the copy.
# Environment: CELL, MAG_DIR (read), LAYER, BOX ("x1 y1 x2 y2"), OUT_MAG_DIR (copy written).
path search $env(MAG_DIR)
load $env(CELL)
box values {*}$env(BOX)
erase $env(LAYER)
puts "cut_box: erased $env(LAYER) in $env(BOX)"
cd $env(OUT_MAG_DIR)
save $env(CELL)
quit -noprompt
