* Test input written for crates/block/tests/lvs_netgen.rs: a two-inverter chain in the shape
* of the block's extraction by `lucil lvs` (Magic, ext2spice lvs by cell): the cell's .subckt
* with Magic's own port order, the top's ports in the interface's order (a y VPWR VGND), inner
* nets named by instance pins.
.subckt inv_x1 VGND VPWR A Y VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1272 pd=1.49 as=0.1272 ps=1.49 w=0.48 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1908 pd=1.97 as=0.1908 ps=1.97 w=0.72 l=0.15
.ends

.subckt lucil_block a y VPWR VGND
Xu0 VGND VPWR a u1/A VPWR VGND inv_x1
Xu1 VGND VPWR u1/A y VPWR VGND inv_x1
.ends
