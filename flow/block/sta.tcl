# Static timing of the routed block in OpenSTA, one scene per corner of corners.tcl: at each,
# the corner's Liberty with its RC corner's SPEF, and the checks the corner listing names there
# (setup and hold at tt and ss, hold alone at ff, from the specification).
# Environment: BLOCK_CORNERS (the corner listing, see corners.tcl), BLOCK_LIB_DIR (folder holding
# lucil_<corner>.lib), BLOCK_PNR (the place-and-route folder with the routed netlist and the SPEF
# files written by pnr.tcl), BLOCK_OUT (sta.rpt is written there).
# Run: sta -no_init -exit flow/block/sta.tcl
# The report is judged by `lucil block sta`, which reads every section below and fails on a
# missing or unparsed one.

set here [file dirname [file normalize [info script]]]
source $here/corners.tcl
foreach v {BLOCK_LIB_DIR BLOCK_PNR BLOCK_OUT} {
  if {![info exists ::env($v)]} { error "sta.tcl: environment variable $v is not set" }
}
set run $::env(BLOCK_PNR)
set out $::env(BLOCK_OUT)
set names {}
foreach c $block_corners { lappend names [lindex $c 0] }
define_corners {*}$names
foreach c $block_corners {
  lassign $c name rc checks
  set lib $::env(BLOCK_LIB_DIR)/lucil_$name.lib
  if {![file exists $lib]} { error "sta.tcl: Liberty $lib missing" }
  read_liberty -corner $name $lib
}
# The routed netlist that pnr.tcl writes (the hand-written one with its tie cells, as the SPEF
# names them), not the hand-written one, whose constant inputs have no driver.
set netlist $run/lucil_block_routed.v
if {![file exists $netlist]} { error "sta.tcl: routed netlist $netlist missing" }
read_verilog $netlist
# Every instance links to a Liberty cell: with -no_black_boxes a cell that no Liberty holds
# leaves the design unlinked (link_design returns 0, as run here), which stops the script; a
# cell missing from one corner's Liberty alone stops it too (OpenSTA's error 1112).
if {![link_design -no_black_boxes lucil_block]} {
  error "sta.tcl: $netlist does not link: a cell of it is in no Liberty of $::env(BLOCK_LIB_DIR)"
}
foreach c $block_corners {
  lassign $c name rc checks
  set spef $run/lucil_block_$rc.spef
  if {![file exists $spef]} { error "sta.tcl: SPEF $spef missing" }
  read_spef -corner $name $spef
}
read_sdc $here/lucil_block.sdc

# Each setup and hold section holds the worst path to every endpoint (one a endpoint, up to
# $paths a path group, the least slack first): the latches' data and reset pins each have a
# check of their own there, which `lucil block sta` requires by name.
set paths 1000
set rpt $out/sta.rpt
set fh [open $rpt w]
puts $fh "# lucil-block sta report"
close $fh
foreach c $block_corners {
  lassign $c name rc checks
  set fh [open $rpt a]
  puts $fh "corner $name rc $rc checks [join $checks ,] liberty lucil_$name.lib spef lucil_block_$rc.spef"
  close $fh
  if {[lsearch -exact $checks setup] >= 0} {
    set fh [open $rpt a]; puts $fh "section setup"; close $fh
    report_checks -path_delay max -scenes $name -group_path_count $paths -endpoint_path_count 1 -sort_by_slack -digits 4 -fields {slew capacitance fanout} >> $rpt
  }
  if {[lsearch -exact $checks hold] >= 0} {
    set fh [open $rpt a]; puts $fh "section hold"; close $fh
    report_checks -path_delay min -scenes $name -group_path_count $paths -endpoint_path_count 1 -sort_by_slack -digits 4 >> $rpt
  }
  set fh [open $rpt a]; puts $fh "section limits"; close $fh
  report_check_types -max_slew -max_capacitance -max_fanout -scenes $name -verbose -digits 4 >> $rpt
  set fh [open $rpt a]; puts $fh "section violators"; close $fh
  report_check_types -max_slew -max_capacitance -max_fanout -scenes $name -violators -digits 4 >> $rpt
  set fh [open $rpt a]; puts $fh "end corner $name"; close $fh
}
puts "sta.tcl: wrote $rpt"
