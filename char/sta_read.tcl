# Read every Liberty file named in $env(LIBS) (space-separated) with OpenSTA and list its
# cells and pins, so that any Warning or Error of the reader shows in the log
# (tests/test_lib_sta.sh fails on either).
#   LIBS="a.lib b.lib" sta -no_init -no_splash -exit char/sta_read.tcl
foreach lib $env(LIBS) {
  puts "reading $lib"
  read_liberty $lib
  # The library is named after its file (flboost_<corner name>.lib).
  set name [file rootname [file tail $lib]]
  set cells [get_lib_cells -quiet $name/*]
  if {[llength $cells] == 0} {
    puts "Error: no cells in library $name of $lib"
  }
  foreach cell $cells {
    set pins {}
    foreach pin [get_lib_pins -quiet $name/[get_name $cell]/*] {
      lappend pins [get_name $pin]
    }
    puts "  [get_name $cell] $pins"
  }
}
puts "sta_read: done"
