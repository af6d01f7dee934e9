# Timing of the finished fl_gcd as the flow left it (orfs/run.sh): the routed database, the
# flow's SPEF and SDC, the kit's 1.20 V typical Liberty and flboost's 0.60 V typical one (the
# flow's own LIB_FILES). One line per figure, read by run.sh:
#   STA LINE <port> <slack> <flboost cells> <ns from their input to the port>   each port a
#            flboost cell drives ("unconstrained" for the ties)
#   STA KIT <slack> <endpoint>    the worst setup path that meets no flboost cell (gcd alone)
#   STA ALL <slack> <endpoint>    the worst setup path of the design
#   STA HOLD <slack>
# The two supplies never hold together on one chip: see run.sh's summary for what follows.
read_db $::env(FL_ODB)
foreach lib $::env(FL_LIBS) { read_liberty $lib }
read_sdc $::env(FL_SDC)
read_spef $::env(FL_SPEF)
set_propagated_clock [all_clocks]

# the flboost part of a path: its cells, and the time from the first one's input to the port
# (the cells' arcs on their routed lines, by the flboost Liberty)
proc fl_path_part {pe} {
  set cells {}
  set t0 ""
  set t1 ""
  foreach pt [get_property $pe points] {
    set pin [get_property $pt pin]
    set t1 [get_property $pt arrival]
    if {[get_property $pin is_port]} continue
    set c [get_property [get_cells -of_objects $pin] ref_name]
    if {![string match fl_* $c]} continue
    if {$t0 eq ""} { set t0 $t1 }
    if {[lindex $cells end] ne $c} { lappend cells $c }
  }
  return [format "%s %.3f" [join $cells ">"] [expr {$t1 - $t0}]]
}

set fl_ports {}
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  if {![string match fl_* $ref]} continue
  foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
    foreach p [get_ports -quiet -of_objects [get_nets -of_objects $pin]] { lappend fl_ports $p }
  }
}
if {![llength $fl_ports]} { error "STA: no port driven by a flboost cell" }
foreach p $fl_ports {
  set pe [find_timing_paths -to $p -path_delay max]
  if {$pe eq ""} { puts "STA LINE [get_full_name $p] unconstrained -"; continue }
  puts [format "STA LINE %s %.3f %s" [get_full_name $p] [get_property $pe slack] [fl_path_part $pe]]
}
# endpoints no flboost cell reaches: gcd's own ports and every register
set ends [all_registers -data_pins]
foreach p [all_outputs] { if {$p ni $fl_ports} { lappend ends $p } }
set pe [find_timing_paths -to $ends -path_delay max]
puts [format "STA KIT %.3f %s" [get_property $pe slack] [get_full_name [get_property $pe endpoint]]]
set pe [find_timing_paths -path_delay max]
puts [format "STA ALL %.3f %s" [get_property $pe slack] [get_full_name [get_property $pe endpoint]]]
set pe [find_timing_paths -path_delay min]
puts [format "STA HOLD %.3f" [get_property $pe slack]]
