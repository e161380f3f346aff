source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set project_dir [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$project_dir/xschem
set top_is_subckt 1
set lvs_netlist 1

# Rows of three words, with # comments, from a file that the layout generators also read
proc triples {path form} {
  set fh [open $path]
  set lines [split [read $fh] \n]
  close $fh
  set rows {}
  foreach line $lines {
    set text [string trim [lindex [split $line #] 0]]
    if {$text eq {}} continue
    if {[llength $text] != 3} {error "$path: expected $form, got '$line'"}
    lappend rows $text
  }
  return $rows
}

# Unit counts and unit sides come from the capacitor plan.
proc capplan_rows {} {
  global project_dir
  return [triples $project_dir/loop/capplan.txt {'cell capacitor units' or 'cell unit SIDE'}]
}

proc capplan {cell capacitor} {
  set found {}
  foreach row [capplan_rows] {
    lassign $row c name units
    if {$c eq $cell && $name eq $capacitor} {
      if {![string is digit -strict $units] || $units < 1} {error "capplan: bad unit count '$units' for $cell $capacitor"}
      lappend found $units
    }
  }
  if {[llength $found] != 1} {error "capplan: $cell $capacitor listed [llength $found] times"}
  return [lindex $found 0]
}

# A cell whose schematic asks for its unit side must have a unit row, so no default is assumed here.
proc capunit {cell} {
  set found {}
  foreach row [capplan_rows] {
    lassign $row c name side
    if {$c eq $cell && $name eq {unit}} {
      if {![regexp {^[0-9]+(\.[0-9]+)?$} $side] || $side <= 0} {error "capplan: bad unit side '$side' for $cell"}
      lappend found $side
    }
  }
  if {[llength $found] != 1} {error "capplan: $cell has [llength $found] unit rows"}
  return [lindex $found 0]
}

# Device sizes of the OTA's cells come from the file that the sizing script writes and the layout reads.
proc otasize {cell key} {
  global project_dir
  set path $project_dir/design/ota_sizes.txt
  set found {}
  foreach row [triples $path {'cell key value'}] {
    lassign $row c k value
    if {$c eq $cell && $k eq $key} {lappend found $value}
  }
  if {[llength $found] != 1} {error "$path: $cell $key listed [llength $found] times"}
  return [lindex $found 0]
}

# Sizes of the logic gates come from the hand-written file that design/logic.py also reads.
proc logicsize {cell key} {
  global project_dir
  set path $project_dir/design/logic_sizes.txt
  set found {}
  foreach row [triples $path {'cell key value'}] {
    lassign $row c k value
    if {$c eq $cell && $k eq $key} {lappend found $value}
  }
  if {[llength $found] != 1} {error "$path: $cell $key listed [llength $found] times"}
  return [lindex $found 0]
}

# Device sizes of the comparator come from the hand-written file that design/comparator.py also reads.
proc cmpsize {cell key} {
  global project_dir
  set path $project_dir/design/comparator_sizes.txt
  set found {}
  foreach row [triples $path {'cell key value'}] {
    lassign $row c k value
    if {$c eq $cell && $k eq $key} {lappend found $value}
  }
  if {[llength $found] != 1} {error "$path: $cell $key listed [llength $found] times"}
  return [lindex $found 0]
}
