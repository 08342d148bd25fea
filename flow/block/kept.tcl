# Kept instances of the ub_ row cells, for the block's hooks

set ::ub_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# The row cells come from signoff's configuration, so a cell added there is looked for here.
proc ub_row_cells { } {
  global ub_root
  set python [file join $ub_root build venv bin python]
  set script [file join $ub_root flow block row_cells.py]
  set config [file join $ub_root signoff ubrik.toml]
  set cells [exec $python $script $config 2>@ stderr]
  if { [llength $cells] == 0 } {
    error "$config lists no row cell"
  }
  return $cells
}

proc ub_row_instances { cells } {
  set found {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [lsearch -exact $cells [[$inst getMaster] getName]] >= 0 } {
      lappend found $inst
    }
  }
  return $found
}

proc ub_check_row_cells { cells } {
  set used {}
  foreach inst [ub_row_instances $cells] {
    dict set used [[$inst getMaster] getName] 1
  }
  set missing {}
  foreach cell $cells {
    if { ![dict exists $used $cell] } {
      lappend missing $cell
    }
  }
  set design [[ord::get_db_block] getName]
  if { [llength $missing] == 1 } {
    error "$design has no instance of $missing, a row cell listed in signoff/ubrik.toml"
  } elseif { [llength $missing] > 1 } {
    error "$design has no instance of [join $missing {, }], row cells listed in signoff/ubrik.toml"
  }
  puts "$design holds every row cell: [join $cells { }]"
}
