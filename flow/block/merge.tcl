# Merge the routed DEF with the cells' GDS into one GDS, in Magic.
# Environment: PDK_ROOT, BLOCK_CELLS (folder with the cells' GDS written by `lucil build`),
# BLOCK_RUN (run folder with lucil_block.def; lucil_block.gds is written there).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        flow/block/merge.tcl
# The kit's tech LEF gives the via and layer names of the DEF; the cells come from their GDS.
foreach v {PDK_ROOT BLOCK_CELLS BLOCK_RUN} {
  if {![info exists ::env($v)]} { puts stderr "merge.tcl: $v is not set"; exit 1 }
}
set run $::env(BLOCK_RUN)
set def $run/lucil_block.def
foreach f [list $def $::env(BLOCK_CELLS)/tap.gds $::env(BLOCK_CELLS)/inv_x1.gds $::env(BLOCK_CELLS)/fill1.gds] {
  if {![file exists $f]} { puts stderr "merge.tcl: $f missing"; exit 1 }
}
lef read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
gds readonly false
foreach c {tap inv_x1 fill1} {
  gds read $::env(BLOCK_CELLS)/$c.gds
  if {[lsearch [cellname list allcells] $c] < 0} { puts stderr "merge.tcl: cell $c not in $c.gds"; exit 1 }
}
def read $def
load lucil_block
select top cell
set bb [box values]
if {[lindex $bb 2] <= [lindex $bb 0]} { puts stderr "merge.tcl: lucil_block is empty"; exit 1 }
gds write $run/lucil_block.gds
puts "merge.tcl: wrote $run/lucil_block.gds, bbox $bb"
exit 0
