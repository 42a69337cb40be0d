# Each adder of the routed block at one corner. CHECK setup: both edges of its S7 path, from its own operand
# registers, and the worst setup slack into its result registers. CHECK hold: the worst hold slack into its
# result registers, and the block's.
package require json

set check $::env(CHECK)
if { $check ni {setup hold} } {
  error "CHECK is $check, not setup or hold"
}

foreach lib $::env(LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design evelm_block
read_spef $::env(SPEF)
read_sdc $::env(SDC)

set adders {hybrid hybrid_x1 static kit yosys ripple}

# the worst path of each path group
proc paths {file delay args} {
  report_checks {*}$args -path_delay $delay -fields {slew cap input_pins} -digits 4 > [file rootname $file].txt
  report_checks {*}$args -path_delay $delay -format json > $file
  set handle [open $file]
  set report [json::json2dict [read $handle]]
  close $handle
  return [dict get $report checks]
}

proc worst {file delay args} {
  set paths [paths $file $delay {*}$args]
  if { [llength $paths] != 1 } {
    error "expected one path for report_checks $args -path_delay $delay, found [llength $paths]"
  }
  return [lindex $paths 0]
}

proc ends {path} {
  set points [dict get $path source_path]
  return [list [dict get [lindex $points 0] pin] [dict get [lindex $points end] pin]]
}

foreach adder $adders {
  set s7 [get_pins "${adder}_out.flop\\\[7\\\].r/D"]
  set results [get_pins "${adder}_out.*/D"]
  if { [llength $s7] != 1 || [llength $results] != 9 } {
    error "$adder has [llength $s7] S7 register and [llength $results] result registers, not 1 and 9"
  }

  if { $check == "hold" } {
    set path [worst $::env(OUT)/${adder}_hold.json min -to $results]
    lassign [ends $path] start end
    if { ![string match "${adder}_in.flop*/Q" $start] } {
      error "the hold path of $adder starts at $start, not at one of its operand registers"
    }
    puts [format "hold of %s at %s: worst slack %.3f ns, into %s from %s" $adder $::env(CORNER) \
      [expr {[dict get $path slack] * 1e9}] $end $start]
    continue
  }

  foreach edge {rise fall} {
    set path [worst $::env(OUT)/${adder}_s7_$edge.json max -${edge}_to $s7]
    set points [dict get $path source_path]
    set start [dict get [lindex $points 0] pin]
    if { ![string match "${adder}_in.flop*/Q" $start] } {
      error "the S7 $edge path of $adder starts at $start, not at one of its operand registers"
    }
    set launch [dict get [lindex $points 0] arrival]
    set arrival [dict get $path data_arrival_time]
    puts [format "S7 %s of %s at %s: %.3f ns from %s (%.3f ns after the clock edge), slack %.3f ns" \
      $edge $adder $::env(CORNER) [expr {($arrival - $launch) * 1e9}] $start [expr {$arrival * 1e9}] \
      [expr {[dict get $path slack] * 1e9}]]
  }

  # from b0 with A at 0x7F and B's other bits low, as the noise study's pattern drives it
  set held {}
  for {set bit 0} {$bit < 16} {incr bit} {
    if { $bit != 8 } {
      set pin [get_pins "${adder}_in.flop\\\[$bit\\\].r/Q"]
      set_case_analysis [expr {$bit < 7 ? 1 : 0}] $pin
      lappend held $pin
    }
  }
  set b0 [get_pins "${adder}_in.flop\\\[8\\\].r/Q"]
  foreach edge {rise fall} {
    worst $::env(OUT)/${adder}_b0_s7_$edge.json max -from $b0 -${edge}_to $s7
  }
  foreach pin $held {
    unset_case_analysis $pin
  }

  set path [worst $::env(OUT)/${adder}_setup.json max -to $results]
  puts [format "setup of %s at %s: worst slack %.3f ns, into %s" $adder $::env(CORNER) \
    [expr {[dict get $path slack] * 1e9}] [lindex [ends $path] 1]]
}

set period [get_property [get_clocks clk] period]
if { $check == "hold" } {
  # the clock's group and the asynchronous one, whose removal checks count as hold here
  set slack [worst_slack -min]
  set groups [paths $::env(OUT)/hold.json min]
  set path [lindex [lsort -real -index 1 [lmap group $groups {list $group [dict get $group slack]}]] 0 0]
  # the JSON report keeps four digits
  if { abs([dict get $path slack] * 1e9 - $slack) > 1e-3 } {
    error "worst_slack -min gives $slack ns, but the worst path of its groups [dict get $path slack] s"
  }
  puts [format "clock at %s: worst hold slack %.3f ns, into %s" $::env(CORNER) $slack \
    [lindex [ends $path] 1]]
} else {
  set slack [worst_slack -max]
  puts [format "clock at %s: period %.3f ns, worst setup slack %.3f ns, so setup closes down to %.3f ns" \
    $::env(CORNER) $period $slack [expr {$period - $slack}]]
}
