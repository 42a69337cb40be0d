# Each adder of the routed block at one corner: both edges of its S7 path, from its own operand registers,
# and the worst setup slack into its result registers
package require json

foreach lib $::env(LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design evelm_block
read_spef $::env(SPEF)
read_sdc $::env(SDC)

set adders {hybrid hybrid_x1 static kit yosys ripple}

proc worst {file args} {
  report_checks {*}$args -path_delay max -fields {slew cap input_pins} -digits 4 > [file rootname $file].txt
  report_checks {*}$args -path_delay max -format json > $file
  set handle [open $file]
  set report [json::json2dict [read $handle]]
  close $handle
  set paths [dict get $report checks]
  if { [llength $paths] != 1 } {
    error "expected one path for report_checks $args, found [llength $paths]"
  }
  return [lindex $paths 0]
}

foreach adder $adders {
  set s7 [get_pins "${adder}_out.flop\\\[7\\\].r/D"]
  set results [get_pins "${adder}_out.*/D"]
  if { [llength $s7] != 1 || [llength $results] != 9 } {
    error "$adder has [llength $s7] S7 register and [llength $results] result registers, not 1 and 9"
  }

  foreach edge {rise fall} {
    set path [worst $::env(OUT)/${adder}_s7_$edge.json -${edge}_to $s7]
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
    worst $::env(OUT)/${adder}_b0_s7_$edge.json -from $b0 -${edge}_to $s7
  }
  foreach pin $held {
    unset_case_analysis $pin
  }

  set path [worst $::env(OUT)/${adder}_setup.json -to $results]
  puts [format "setup of %s at %s: worst slack %.3f ns, into %s" $adder $::env(CORNER) \
    [expr {[dict get $path slack] * 1e9}] [dict get [lindex [dict get $path source_path] end] pin]]
}

set period [get_property [get_clocks clk] period]
set slack [worst_slack -max]
puts [format "clock at %s: period %.3f ns, worst setup slack %.3f ns, so setup closes down to %.3f ns" \
  $::env(CORNER) $period $slack [expr {$period - $slack}]]
