* Test input written for crates/block/tests/lvs_netgen.rs: the reference of the same chain, in
* the shape `lucil block netlist` writes (cell schematic first, ports in its order).
.subckt inv_x1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
.ends
.subckt lucil_block a y VPWR VGND
Xu0 a n1 VPWR VGND VPWR VGND inv_x1
Xu1 n1 y VPWR VGND VPWR VGND inv_x1
.ends
