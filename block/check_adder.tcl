# u_adder in the final database against the generated netlist
read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

# generated instances and the pins on each net
set wanted {}
set loads {}
set file [open $::env(ADDER_NETLIST)]
foreach line [split [read $file] "\n"] {
  if { [regexp {^\s*(ev_\w+)\s+(\w+)\s*\((.*)\);} $line -> cell name ports] } {
    dict set wanted $name $cell
    foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $ports] {
      dict lappend loads $net "u_adder.$name/$pin"
    }
  }
}
close $file

set faults {}
set counts {}
dict for {name cell} $wanted {
  set inst [$block findInst "u_adder.$name"]
  if { $inst == "NULL" } {
    lappend faults "u_adder.$name ($cell) is missing"
    continue
  }
  set master [[$inst getMaster] getName]
  if { $master != $cell } {
    lappend faults "u_adder.$name is $master, not $cell"
  }
  foreach supply {VDD VSS} {
    set net [[$inst findITerm $supply] getNet]
    if { $net == "NULL" || [$net getName] != $supply } {
      lappend faults "u_adder.$name/$supply is not on $supply"
    }
  }
  if { ![$inst isDoNotTouch] } {
    lappend faults "u_adder.$name has lost dont_touch"
  }
  dict incr counts $master
}

# each inner net joins the same adder pins and no other cell
dict for {net pins} $loads {
  if { [regexp {^(a|b|s)\[\d+\]$|^cout$} $net] } {
    continue
  }
  lassign [split [lindex $pins 0] /] inst_name pin_name
  set inst [$block findInst $inst_name]
  if { $inst == "NULL" } {
    continue
  }
  set found {}
  foreach iterm [[[$inst findITerm $pin_name] getNet] getITerms] {
    lappend found "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
  }
  if { [lsort $found] != [lsort $pins] } {
    lappend faults "inner net $net joins [lsort $found], not [lsort $pins]"
  }
}

set extra 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [string match "ev_*" [[$inst getMaster] getName]]
       && !([string match "u_adder.*" $name] && [dict exists $wanted [string range $name 8 end]]) } {
    incr extra
  }
}
if { $extra > 0 } {
  lappend faults "$extra cells of ours outside the generated adder"
}

if { [llength $faults] > 0 } {
  foreach fault $faults {
    puts "check_adder: $fault"
  }
  exit 1
}
puts "check_adder: [dict size $wanted] adder cells as generated ([join [lmap {cell count} [lsort -stride 2 $counts] {format "%d %s" $count $cell}] {, }]), all dont_touch and on VDD and VSS"
