source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set project_dir [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$project_dir/xschem
set top_is_subckt 1
set lvs_netlist 1

# xschem writes '?' for a value whose proc fails, and it prints the reason only when started with -r.
proc refuse {message} {
  puts stderr $message
  error $message
}

# Rows of three words, with # comments, from a file that the layout generators also read, each as
# its line number and the three words
proc triples {path form} {
  set fh [open $path]
  set lines [split [read $fh] \n]
  close $fh
  set rows {}
  set number 0
  foreach line $lines {
    incr number
    set text [string trim [lindex [split $line #] 0]]
    if {$text eq {}} continue
    if {[llength $text] != 3} {refuse "$path:$number: expected $form, got '$line'"}
    lappend rows [list $number {*}$text]
  }
  return $rows
}

proc positive_um {value} {
  return [expr {[regexp {^[0-9]+(\.[0-9]+)?$} $value] && [scan $value %f] > 0}]
}

proc positive_whole {value} {
  return [expr {[regexp {^[0-9]+$} $value] && [scan $value %d] >= 1}]
}

# Unit counts and unit sides come from the capacitor plan.
proc capplan_path {} {
  global project_dir
  return $project_dir/loop/capplan.txt
}

proc capplan {cell capacitor} {
  set path [capplan_path]
  set found {}
  foreach row [triples $path {'cell capacitor units' or 'cell unit SIDE'}] {
    lassign $row number c name units
    if {$c eq $cell && $name eq $capacitor} {
      if {![positive_whole $units]} {refuse "$path:$number: bad unit count '$units' for $cell $capacitor"}
      lappend found $units
    }
  }
  if {[llength $found] != 1} {refuse "$path: $cell $capacitor listed [llength $found] times"}
  return [lindex $found 0]
}

# A cell whose schematic asks for its unit side must have a unit row, so no default is assumed here.
proc capunit {cell} {
  set path [capplan_path]
  set found {}
  foreach row [triples $path {'cell capacitor units' or 'cell unit SIDE'}] {
    lassign $row number c name side
    if {$c eq $cell && $name eq {unit}} {
      if {![positive_um $side]} {refuse "$path:$number: bad unit side '$side' for $cell"}
      lappend found $side
    }
  }
  if {[llength $found] != 1} {refuse "$path: $cell has [llength $found] unit rows"}
  return [lindex $found 0]
}

# The value of one key of one cell in a sizes file. Widths and lengths are positive numbers of um, and
# every value but a model is a positive whole number, as the layout generators read them.
proc sizes_value {path cell key} {
  set found {}
  foreach row [triples $path {'cell key value'}] {
    lassign $row number c k value
    if {$c eq $cell && $k eq $key} {lappend found [list $number $value]}
  }
  if {[llength $found] != 1} {refuse "$path: $cell $key listed [llength $found] times"}
  lassign [lindex $found 0] number value
  if {$key in {w l wn wp}} {
    if {![positive_um $value]} {refuse "$path:$number: $cell $key must be a positive number of um, got '$value'"}
  } elseif {$key ne {model} && ![positive_whole $value]} {
    refuse "$path:$number: $cell $key must be a positive whole number, got '$value'"
  }
  return $value
}

# Device sizes of the OTA's cells come from the file that the sizing script writes and the layout reads.
proc otasize {cell key} {
  global project_dir
  return [sizes_value $project_dir/design/ota_sizes.txt $cell $key]
}

# Sizes of the logic gates come from the hand-written file that design/logic.py also reads.
proc logicsize {cell key} {
  global project_dir
  return [sizes_value $project_dir/design/logic_sizes.txt $cell $key]
}

# Device sizes of the comparator come from the hand-written file that design/comparator.py also reads.
proc cmpsize {cell key} {
  global project_dir
  return [sizes_value $project_dir/design/comparator_sizes.txt $cell $key]
}
