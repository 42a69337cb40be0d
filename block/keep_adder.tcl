# Every adder's instances, and the nets that run only among one adder's cells, held as written.
# The adders are the instances u_STYLE of block/evelm_block.v.
set adders {u_hybrid u_hybrid_x1 u_static u_kit u_yosys u_ripple}
set block [ord::get_db_block]

set adder_cells {}
foreach adder $adders {
  set found {}
  foreach inst [$block getInsts] {
    if { [string match "$adder.*" [$inst getName]] } {
      lappend found $inst
    }
  }
  if { [llength $found] == 0 } {
    error "keep_adder: no cell of $adder in the synthesised block"
  }
  dict set adder_cells $adder $found
}

# Supplies first: global_connect skips cells under dont_touch, so pdn.tcl would leave them unpowered.
foreach {supply use} {VDD POWER VSS GROUND} {
  set net [$block findNet $supply]
  if { $net == "NULL" } {
    set net [odb::dbNet_create $block $supply]
    $net setSpecial
    $net setSigType $use
  }
  dict for {adder cells} $adder_cells {
    foreach inst $cells {
      [$inst findITerm $supply] connect $net
    }
  }
}

# The nets between each adder and its registers are kept too: the resizer would otherwise buffer an operand
# to meet the pass pins' fanout_load, and the adders are compared as written, each pin on its register.
set outer_nets {}
dict for {adder cells} $adder_cells {
  foreach inst $cells {
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { $net != "NULL" && [$net getSigType] == "SIGNAL" && [lsearch -exact $outer_nets $net] < 0 } {
        lappend outer_nets $net
      }
    }
  }
}

dict for {adder cells} $adder_cells {
  # nets from one of this adder's cells to others of its cells only
  set inner_nets {}
  foreach inst $cells {
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { $net == "NULL" || [$net getSigType] != "SIGNAL" || [llength [$net getBTerms]] > 0 } {
        continue
      }
      set inner 1
      foreach other [$net getITerms] {
        if { ![string match "$adder.*" [[$other getInst] getName]] } {
          set inner 0
        }
      }
      if { $inner && [lsearch -exact $inner_nets $net] < 0 } {
        lappend inner_nets $net
      }
    }
  }
  foreach inst $cells {
    set_dont_touch [get_cells [$inst getName]]
  }
  foreach net $inner_nets {
    set_dont_touch [get_nets [$net getName]]
  }
  puts "keep_adder: dont_touch on [llength $cells] cells and [llength $inner_nets] inner nets of $adder"
}
foreach net $outer_nets {
  set_dont_touch [get_nets [$net getName]]
}
puts "keep_adder: dont_touch on the [llength $outer_nets] nets that reach an adder's pins"
