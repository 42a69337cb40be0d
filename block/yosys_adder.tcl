# yosys -c block/yosys_adder.tcl: block/yosys_adder8.v in the kit's cells alone, by Yosys and ABC at the
# block's clock, written flat with plain names so that evelm_block keeps it as written.
# Environment: KIT_LIB (the kit's typical Liberty), SDC (for the clock period), DONT_USE (cells ABC must
# not take, the platform's list), OUT (the netlist to write).
yosys -import

foreach name {KIT_LIB SDC OUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "yosys_adder: $name is not set"
  }
}
set handle [open $::env(SDC)]
set sdc [read $handle]
close $handle
if { ![regexp -line {^set clk_period ([0-9.]+)$} $sdc -> period] } {
  error "yosys_adder: no 'set clk_period' line in $::env(SDC)"
}
set dont_use {}
foreach cell [split [expr {[info exists ::env(DONT_USE)] ? $::env(DONT_USE) : ""}]] {
  if { $cell ne "" } {
    lappend dont_use -dont_use $cell
  }
}
set here [file dirname [file normalize [info script]]]

read_liberty -lib $::env(KIT_LIB)
read_verilog $here/yosys_adder8.v
synth -top yosys_adder8 -flatten
abc -D [expr {round($period * 1000)}] -liberty $::env(KIT_LIB) {*}$dont_use
opt_clean -purge
yosys rename -enumerate -pattern u_% t:*
yosys rename -enumerate -pattern n_% w:*
tee -o [file rootname $::env(OUT)].stat stat -liberty $::env(KIT_LIB)
write_verilog -noattr -noexpr $::env(OUT)
