# Magic extraction of the merged GDS for LVS.
# Environment: BLOCK_RUN (run folder with lucil_block.gds; writes extract/lucil_block.spice).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        flow/block/extract.tcl
if {![info exists ::env(BLOCK_RUN)]} { puts stderr "extract.tcl: BLOCK_RUN is not set"; exit 1 }
set run $::env(BLOCK_RUN)
set gds $run/lucil_block.gds
if {![file exists $gds]} { puts stderr "extract.tcl: $gds missing"; exit 1 }
file mkdir $run/extract
cd $run/extract
gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] lucil_block] < 0} {
  puts stderr "extract.tcl: no cell lucil_block in $gds"; exit 1
}
load lucil_block
select top cell
extract path $run/extract
extract all
ext2spice lvs
ext2spice -o $run/extract/lucil_block.spice
if {![file exists $run/extract/lucil_block.spice]} {
  puts stderr "extract.tcl: no netlist written"; exit 1
}
puts "extract.tcl: wrote $run/extract/lucil_block.spice"
exit 0
