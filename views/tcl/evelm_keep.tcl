# Hierarchical instances kept as written through the resizer, for POST_SYNTH_TCL in ORFS.
# EVELM_KEEP holds their names or glob patterns, space separated, for example "u_add u_mult*".
# ORFS flattens the design and names an instance's cells u_add.NAME, and link_design of a hierarchical
# netlist names them u_add/NAME, so a word matches the part of a cell's name before either separator.
set block [ord::get_db_block]

if { ![info exists ::env(EVELM_KEEP)] || [llength $::env(EVELM_KEEP)] == 0 } {
  error "evelm_keep: EVELM_KEEP is unset or empty; set it to the instance names or glob patterns to keep"
}
set words $::env(EVELM_KEEP)

# cells of each matched instance
set kept {}
set owners {}
set matched {}
foreach inst [$block getInsts] {
  set name [$inst getName]
  foreach index [regexp -all -indices -inline {[./]} $name] {
    set prefix [string range $name 0 [lindex $index 0]-1]
    set hits [lmap word $words {expr {[string match $word $prefix] ? $word : [continue]}}]
    if { [llength $hits] > 0 } {
      foreach word $hits {
        dict set matched $word 1
      }
      dict lappend kept $prefix $inst
      dict set owners $name $prefix
      break
    }
  }
}
set missing {}
foreach word $words {
  if { ![dict exists $matched $word] } {
    lappend missing $word
  }
}
if { [llength $missing] > 0 } {
  error "evelm_keep: no hierarchical instance of [$block getName] matches [join $missing { or }] in EVELM_KEEP"
}

# Supplies first: global_connect skips cells under dont_touch, so pdn.tcl would leave them unpowered.
foreach {supply use} {VDD POWER VSS GROUND} {
  set net [$block findNet $supply]
  if { $net == "NULL" } {
    set net [odb::dbNet_create $block $supply]
    $net setSpecial
    $net setSigType $use
  }
  dict for {owner cells} $kept {
    foreach inst $cells {
      set iterm [$inst findITerm $supply]
      if { $iterm == "NULL" } {
        error "evelm_keep: [$inst getName] ([[$inst getMaster] getName]) has no $supply pin"
      }
      $iterm connect $net
    }
  }
}

# The nets that reach an instance's pins are kept with its inner nets: the resizer would otherwise buffer
# an operand to meet the pass pins' fanout_load, and the instance would no longer meet its drivers as written.
set reaching {}
dict for {owner cells} $kept {
  set inner {}
  foreach inst $cells {
    $inst setDoNotTouch 1
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { $net == "NULL" || [$net getSigType] != "SIGNAL" } {
        continue
      }
      $net setDoNotTouch 1
      set own [expr {[llength [$net getBTerms]] == 0}]
      foreach other [$net getITerms] {
        set other_name [[$other getInst] getName]
        if { ![dict exists $owners $other_name] || [dict get $owners $other_name] != $owner } {
          set own 0
        }
      }
      if { $own } {
        dict set inner [$net getName] 1
      } else {
        dict set reaching [$net getName] 1
      }
    }
  }
  puts "evelm_keep: dont_touch on [llength $cells] cells and [dict size $inner] inner nets of $owner"
}
puts "evelm_keep: dont_touch on the [dict size $reaching] nets that reach a kept instance's pins"
