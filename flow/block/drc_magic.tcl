# Magic DRC, full style, on the merged GDS of the block.
# Environment: BLOCK_RUN (run folder with lucil_block.gds; magic_drc.rpt is written there).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        flow/block/drc_magic.tcl
# The report ends with the line `magic_drc_errors N`, which `lucil block drc` judges together
# with the cell and bounding box lines (Magic's gds read of a bad file exits 0, so a report
# without the top cell's size and instances counts as failed).
if {![info exists ::env(BLOCK_RUN)]} { puts stderr "drc_magic.tcl: BLOCK_RUN is not set"; exit 1 }
set run $::env(BLOCK_RUN)
set gds $run/lucil_block.gds
if {![file exists $gds]} { puts stderr "drc_magic.tcl: $gds missing"; exit 1 }
gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] lucil_block] < 0} {
  puts stderr "drc_magic.tcl: no cell lucil_block in $gds"; exit 1
}
load lucil_block
select top cell
expand
set bb [box values]
set ninst [llength [cellname list childinst lucil_block]]
drc euclidean on
drc style drc(full)
drc check
drc catchup
set errs [drc listall why]
set n 0
set fh [open $run/magic_drc.rpt w]
puts $fh "# Magic [version] drc style drc(full) on $gds"
puts $fh "top lucil_block bbox_lambda $bb instances $ninst"
foreach {why boxes} $errs {
  puts $fh "rule \"$why\" count [llength $boxes]"
  foreach b $boxes { puts $fh "  box $b" }
  incr n [llength $boxes]
}
puts $fh "magic_drc_errors $n"
close $fh
puts "drc_magic.tcl: $n errors"
exit 0
