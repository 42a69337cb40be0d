# Each adder in the final database against its netlist as written.
# Environment: FINAL_ODB, and ADDERS, a list of INSTANCE=NETLIST pairs (u_hybrid=build/block/src/...v).
read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

set faults {}
set wanted_all {}
set summaries {}
if { ![info exists ::env(ADDERS)] || [llength $::env(ADDERS)] == 0 } {
  error "check_adder: ADDERS names no INSTANCE=NETLIST pair"
}
foreach pair $::env(ADDERS) {
  if { ![regexp {^(\w+)=(.+)$} $pair -> adder path] } {
    error "check_adder: '$pair' is not INSTANCE=NETLIST"
  }

  # instances as written, one line each or spread over lines, and the pins on each net
  set handle [open $path]
  set text [read $handle]
  close $handle
  set wanted {}
  set loads {}
  foreach {- cell name ports} [regexp -all -inline {(?:^|\n)\s*((?:ev|sg13g2)_\w+)\s+(\w+)\s*\(([^;]*)\);} $text] {
    dict set wanted $name $cell
    foreach {- pin net} [regexp -all -inline {\.(\w+)\(\s*([^)\s]*)\s*\)} $ports] {
      dict lappend loads $net "$adder.$name/$pin"
    }
  }
  if { [dict size $wanted] == 0 } {
    error "check_adder: $path holds no cell instance"
  }

  set counts {}
  dict for {name cell} $wanted {
    dict set wanted_all "$adder.$name" $cell
    set inst [$block findInst "$adder.$name"]
    if { $inst == "NULL" } {
      lappend faults "$adder.$name ($cell) is missing"
      continue
    }
    set master [[$inst getMaster] getName]
    if { $master != $cell } {
      lappend faults "$adder.$name is $master, not $cell"
    }
    foreach supply {VDD VSS} {
      set net [[$inst findITerm $supply] getNet]
      if { $net == "NULL" || [$net getName] != $supply } {
        lappend faults "$adder.$name/$supply is not on $supply"
      }
    }
    if { ![$inst isDoNotTouch] } {
      lappend faults "$adder.$name has lost dont_touch"
    }
    dict incr counts $master
  }

  # each inner net joins the same pins of this adder and no other cell
  dict for {net pins} $loads {
    if { [regexp {^(a|b|s)\[\d+\]$|^(cout|cin)$} $net] } {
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
      lappend faults "inner net $net of $adder joins [lsort $found], not [lsort $pins]"
    }
  }
  lappend summaries "$adder: [dict size $wanted] cells as written\
    ([join [lmap {cell count} [lsort -stride 2 $counts] {format "%d %s" $count $cell}] {, }])"
}

# no cell of ours outside the adders, and no cell inside an adder that its netlist does not hold
set prefixes [lmap pair $::env(ADDERS) {lindex [split $pair =] 0}]
set outside 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  set adder [lindex [split $name .] 0]
  if { [lsearch -exact $prefixes $adder] >= 0 } {
    if { ![dict exists $wanted_all $name] } {
      lappend faults "$name ([[$inst getMaster] getName]) is inside $adder but not in its netlist"
    }
  } elseif { [string match "ev_*" [[$inst getMaster] getName]] } {
    incr outside
  }
}
if { $outside > 0 } {
  lappend faults "$outside cells of ours outside the adders"
}

if { [llength $faults] > 0 } {
  foreach fault $faults {
    puts "check_adder: $fault"
  }
  exit 1
}
foreach summary $summaries {
  puts "check_adder: $summary"
}
puts "check_adder: every cell of the [llength $prefixes] adders as written, under dont_touch and on VDD and VSS"
