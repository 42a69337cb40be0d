# S7 paths of the routed block at one corner: each edge of the S cell of bit 7, from its operand register
package require json

foreach lib $::env(LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design evelm_block
read_spef $::env(SPEF)
read_sdc $::env(SDC)

set s7 [get_pins u_adder.u_ps7_7_0/X]

proc worst {edge pin file} {
  report_checks -${edge}_through $pin -path_delay max -fields {slew cap input_pins} -digits 4 \
    > [file rootname $file].txt
  report_checks -${edge}_through $pin -path_delay max -format json > $file
  set handle [open $file]
  set report [json::json2dict [read $handle]]
  close $handle
  set paths [dict get $report checks]
  if { [llength $paths] != 1 } {
    error "expected one $edge path through [get_full_name $pin], found [llength $paths]"
  }
  return [lindex $paths 0]
}

foreach edge {rise fall} {
  set path [worst $edge $s7 $::env(OUT)/s7_$edge.json]
  set points [dict get $path source_path]
  if { ![string match "*_reg/Q" [dict get [lindex $points 0] pin]] } {
    error "the S7 $edge path starts at [dict get [lindex $points 0] pin], not at an operand register"
  }
  set launch [dict get [lindex $points 0] arrival]
  set arrival [dict get $path data_arrival_time]
  puts [format "S7 %s at %s: %.3f ns from %s to %s (%.3f ns after the clock edge), slack %.3f ns" \
    $edge $::env(CORNER) [expr {($arrival - $launch) * 1e9}] [dict get [lindex $points 0] pin] \
    [dict get [lindex $points end] pin] [expr {$arrival * 1e9}] [expr {[dict get $path slack] * 1e9}]]
}

set period [get_property [get_clocks clk] period]
set slack [worst_slack -max]
puts [format "clock at %s: period %.3f ns, worst setup slack %.3f ns, so setup closes down to %.3f ns" \
  $::env(CORNER) $period $slack [expr {$period - $slack}]]
