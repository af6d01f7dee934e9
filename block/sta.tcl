# fl_block timing in OpenSTA: the routed netlist, one corner's Liberty and that corner's own
# SPEF (one corner per run; block/run.sh runs every corner of config/corners.env, each with
# fl_block_<corner>.spef). run.sh fails on any Warning or Error, and on the STA_FAIL lines
# printed here. STA_SDC, if set and not empty, replaces the block's SDC (the tests' edge cases).
set sdc "$::env(BLOCK_OUT)/fl_block.sdc"
if {[info exists ::env(STA_SDC)] && $::env(STA_SDC) ne ""} { set sdc $::env(STA_SDC) }
puts "STA reads: liberty [file tail $::env(STA_LIB)] spef [file tail $::env(STA_SPEF)] sdc [file tail $sdc]"
read_liberty $::env(STA_LIB)
read_verilog $::env(BLOCK_OUT)/fl_block.v
link_design fl_block
read_sdc $sdc
read_spef $::env(STA_SPEF)

# Every signal net must carry parasitics, or the timing means nothing. The only drivers
# allowed without are the supply ports the PDN added (VDD, VSS: no signal, no SPEF net).
with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
puts $ann
foreach line [split $ann "\n"] {
  set name [string trim $line]
  if {[regexp {^Found} $name] || $name eq "" || $name in {VDD VSS}} continue
  puts "STA_FAIL unannotated: $name"
}
if {![regexp {Found 0 partially unannotated} $ann]} { puts "STA_FAIL partially unannotated nets" }

report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
# slew and load limits of the Liberty file hold on every pin
with_output_to_variable lim { report_check_types -max_slew -max_capacitance -max_fanout -violators }
puts $lim
if {[regexp {VIOLATED} $lim]} { puts "STA_FAIL slew/capacitance limit violated" }
# Each stage within its share of the clock, the spec's SDC_STAGE_NS (config/rc.tcl reads the
# spec make_block.sh made the period from; not the period of STA_SDC, which the tests move):
# from its driver's input pin, fed by the far end of the line before, to the far end of its
# own line, on each edge. The path's total slack alone would let a fast stage hide a slow one.
source [file join [file dirname [info script]] checks.tcl]
source [file join [file dirname [info script]] .. config rc.tcl]
read_plan $::env(BLOCK_OUT)/fl_block.plan
set budget [rc_get SDC_STAGE_NS]
# latest arrival (ns, the report's unit) of an edge at a pin; "" if the pin is not timed
proc arrival {pin rf} {
  set p [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] $rf max]
  if {$p eq "NULL" || $p eq ""} { return "" }
  return [sta::time_sta_ui [$p arrival]]
}
# the pin of an instance on a net
proc inst_pin {inst net} {
  foreach pin [get_pins -of_objects [get_nets $net]] {
    if {[get_full_name [$pin instance]] eq $inst} { return $pin }
  }
  return ""
}
foreach s $plan(stages) {
  lassign $s k inst cell end row in_net out_net
  set a [inst_pin $inst $in_net]
  set x [inst_pin $inst $out_net]
  # the far end: every load of the stage's net, the output port included
  set loads {}
  foreach pin [get_pins -of_objects [get_nets $out_net]] {
    if {[get_full_name [$pin instance]] ne $inst} { lappend loads $pin }
  }
  foreach port [get_ports -quiet $out_net] { lappend loads [sta::get_port_pin $port] }
  if {$a eq "" || $x eq "" || $loads eq {} || [set edges [get_timing_edges -from $a -to $x]] eq {}} {
    puts "STA_FAIL stage $k ($inst): no arc from $in_net to $out_net"
    continue
  }
  set sense [[lindex $edges 0] sense]
  set delays {}
  foreach rf {rise fall} {
    set t_in [arrival $a $rf]
    switch -- $sense {
      positive_unate { set out_rfs [list $rf] }
      negative_unate { set out_rfs [list [expr {$rf eq "rise" ? "fall" : "rise"}]] }
      default        { set out_rfs {rise fall} }
    }
    foreach load $loads {
      foreach orf $out_rfs {
        set t_out [arrival $load $orf]
        if {$t_in eq "" || $t_out eq ""} { puts "STA_FAIL stage $k ($inst): $rf edge not timed"; continue }
        lappend delays [expr {$t_out - $t_in}]
      }
    }
  }
  # the stage's worst delay against its budget (checks.tcl); no delay, or one or a budget that
  # is no number, is a miss
  if {[catch {judge_stage_delays $delays $budget} v]} { puts "STA_FAIL stage $k ($inst): $v"; continue }
  lassign $v worst verdict
  puts [format "STAGE %d %s %s: %.3f ns of %g ns" $k $inst $cell $worst $budget]
  if {$verdict ne "ok"} { puts [format "STA_FAIL stage %d (%s %s) takes %.3f ns, over its %g ns" $k $inst $cell $worst $budget] }
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
