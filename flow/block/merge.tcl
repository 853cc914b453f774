# Merge the routed DEF with the cells' GDS into one GDS, in Magic.
# Environment: PDK_ROOT, BLOCK_CELLS (folder with the cells' GDS and the registry's listing
# cells.txt, written by `lucil build`), BLOCK_PNR (the place-and-route folder holding
# lucil_block.def), BLOCK_OUT (lucil_block.gds is written there).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        flow/block/merge.tcl
# The kit's tech LEF gives the via and layer names of the DEF; the cells come from their GDS.
foreach v {PDK_ROOT BLOCK_CELLS BLOCK_PNR BLOCK_OUT} {
  if {![info exists ::env($v)]} { puts stderr "merge.tcl: $v is not set"; exit 1 }
}
set run $::env(BLOCK_OUT)
set def $::env(BLOCK_PNR)/lucil_block.def
if {![file exists $def]} { puts stderr "merge.tcl: $def missing"; exit 1 }
source [file dirname [file normalize [info script]]]/cells.tcl
if {[catch {block_cells $::env(BLOCK_CELLS)} names]} { puts stderr "merge.tcl: $names"; exit 1 }
foreach c $names {
  if {![file exists $::env(BLOCK_CELLS)/$c.gds]} { puts stderr "merge.tcl: $::env(BLOCK_CELLS)/$c.gds missing"; exit 1 }
}
lef read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
gds readonly false
foreach c $names {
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
