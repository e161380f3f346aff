source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set project_dir [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$project_dir/xschem
set top_is_subckt 1
set lvs_netlist 1

# Unit counts come from the capacitor plan that the layout generators also read.
proc capplan {cell capacitor} {
  global project_dir
  set path $project_dir/loop/capplan.txt
  set fh [open $path]
  set lines [split [read $fh] \n]
  close $fh
  set found {}
  foreach line $lines {
    set text [string trim [lindex [split $line #] 0]]
    if {$text eq {}} continue
    if {[llength $text] != 3} {error "$path: expected 'cell capacitor units', got '$line'"}
    lassign $text c name units
    if {$c eq $cell && $name eq $capacitor} {
      if {![string is digit -strict $units] || $units < 1} {error "$path: bad unit count '$units' for $cell $capacitor"}
      lappend found $units
    }
  }
  if {[llength $found] != 1} {error "$path: $cell $capacitor listed [llength $found] times"}
  return [lindex $found 0]
}
