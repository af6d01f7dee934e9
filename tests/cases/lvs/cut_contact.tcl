# LVS damage: remove the gate contacts (polycont) of one node, so its poly floats.
# For a buffer's input A that is the only contact of the input gate: LVS must fail.
# Environment: CELL, MAG_DIR (read), NODE (net name), OUT_MAG_DIR (damaged copy written).
path search $env(MAG_DIR)
load $env(CELL)
# Read the polycont rectangles from the .mag file (internal units).
set f [open $env(MAG_DIR)/$env(CELL).mag]
set rects {}; set layer ""
foreach line [split [read $f] \n] {
  if {[regexp {^<< (\S+) >>} $line -> layer]} continue
  if {$layer eq "polycont" && [lindex $line 0] eq "rect"} { lappend rects [lrange $line 1 4] }
}
close $f
set cut 0
foreach r $rects {
  lassign $r x1 y1 x2 y2
  box values ${x1}i ${y1}i ${x2}i ${y2}i
  select clear
  select area polycont
  set node [getnode]
  select clear
  if {$node eq $env(NODE)} { erase polycont; incr cut }
}
puts "cut_contact: removed $cut polycont of $env(NODE)"
if {$cut == 0} { puts "cut_contact: no contact found"; quit -noprompt }
cd $env(OUT_MAG_DIR)
save $env(CELL)
quit -noprompt
