# The block's cells, from the registry's listing `cells.txt` that `lucil build` writes beside the
# cells (one line a cell: NAME SITES CLASS KIT GATES, as `lucil cells` prints it). Sourced by
# pnr.tcl and merge.tcl; a missing or garbled listing stops the script.
#   block_cells DIR      names of the cells with the block gate, in the registry's order
#   block_tap DIR        the one of class welltap
#   block_fillers DIR    those of class spacer, widest first (as filler_placement takes them)
proc block_listing {dir} {
  set path $dir/cells.txt
  if {![file exists $path]} { error "cells.tcl: no registry listing $path (written by lucil build)" }
  set fh [open $path]; set txt [read $fh]; close $fh
  set rows {}
  foreach line [split $txt "\n"] {
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 5 || ![string is integer -strict [lindex $line 1]]} {
      error "cells.tcl: unparsed line of $path: $line"
    }
    lappend rows $line
  }
  if {[llength $rows] == 0} { error "cells.tcl: $path lists no cell" }
  return $rows
}
proc block_rows {dir} {
  set out {}
  foreach r [block_listing $dir] {
    if {[lsearch -exact [split [lindex $r 4] ,] block] >= 0} { lappend out $r }
  }
  return $out
}
proc block_cells {dir} {
  set out {}
  foreach r [block_rows $dir] { lappend out [lindex $r 0] }
  return $out
}
proc block_tap {dir} {
  set t {}
  foreach r [block_rows $dir] { if {[lindex $r 2] eq "welltap"} { lappend t [lindex $r 0] } }
  if {[llength $t] != 1} { error "cells.tcl: [llength $t] well-tap cells in the block's cells, not one" }
  return [lindex $t 0]
}
proc block_fillers {dir} {
  set f {}
  foreach r [block_rows $dir] { if {[lindex $r 2] eq "spacer"} { lappend f [list [lindex $r 1] [lindex $r 0]] } }
  if {[llength $f] == 0} { error "cells.tcl: no filler (class spacer) in the block's cells" }
  set out {}
  foreach x [lsort -integer -decreasing -index 0 $f] { lappend out [lindex $x 1] }
  return $out
}
