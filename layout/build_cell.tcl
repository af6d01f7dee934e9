# Magic driver: build one cell. Usage (from layout/build.sh):
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/build_cell.tcl
# with FL_CELL and FL_BUILD in the environment.
set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(FL_CELL)
source $root/layout/fl_template.tcl
source $root/layout/fl_boost.tcl
source $root/layout/fl_plain.tcl
source $root/layout/fl_logic.tcl
source $root/cells/$cell/$cell.tcl
fl::finish $cell $env(FL_BUILD)
# Magic's own DRC as a first screen; sign-off is the kit's KLayout deck.
select top cell
drc check
drc catchup
set n [drc list count total]
puts "MAGIC_DRC $cell $n"
if {$n > 0} { foreach {msg boxes} [drc listall why] { foreach b $boxes { puts "  $msg : $b" } } }
quit -noprompt
