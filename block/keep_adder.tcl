# adder instances and the nets among them, held as generated
set block [ord::get_db_block]
set adder_cells {}
foreach inst [$block getInsts] {
  if { [string match "u_adder.*" [$inst getName]] } {
    lappend adder_cells $inst
  }
}
if { [llength $adder_cells] != 40 } {
  error "expected the 40 cells of u_adder, found [llength $adder_cells]"
}

# Supplies first: global_connect skips cells under dont_touch, so pdn.tcl would leave them unpowered.
foreach {supply use} {VDD POWER VSS GROUND} {
  set net [$block findNet $supply]
  if { $net == "NULL" } {
    set net [odb::dbNet_create $block $supply]
    $net setSpecial
    $net setSigType $use
  }
  foreach inst $adder_cells {
    [$inst findITerm $supply] connect $net
  }
}

# nets from one adder cell to others only
set inner_nets {}
foreach inst $adder_cells {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] != "SIGNAL" || [llength [$net getBTerms]] > 0 } {
      continue
    }
    set inner 1
    foreach other [$net getITerms] {
      if { ![string match "u_adder.*" [[$other getInst] getName]] } {
        set inner 0
      }
    }
    if { $inner && [lsearch -exact $inner_nets $net] < 0 } {
      lappend inner_nets $net
    }
  }
}

foreach inst $adder_cells {
  set_dont_touch [get_cells [$inst getName]]
}
foreach net $inner_nets {
  set_dont_touch [get_nets [$net getName]]
}
puts "keep_adder: dont_touch on [llength $adder_cells] cells and [llength $inner_nets] inner nets of u_adder"
