* inv_x1: Lucil's x1 inverter, the hand-written schematic of the lab (Y = !A).
* Ports in the interface's order (the Verilog model's): A Y VPWR VGND VPB VNB.
* One nfet pull-down and one pfet pull-up on the kit's 1.8 V devices, sizes as in
* spec/lucil-project.toml ([cells.inv_x1]): nfet W 0.48 um, pfet W 0.72 um, L 0.15 um.
* The device names are the kit's, as Magic's extraction names them.
* LVS: lucil lvs LAYOUT labs/inv_x1/inv_x1.spice inv_x1 --ports A,Y,VPWR,VGND,VPB,VNB --out DIR

.subckt inv_x1 A Y VPWR VGND VPB VNB
* pull-down: drain Y, gate A, source VGND, body VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
* pull-up: drain Y, gate A, source VPWR, body VPB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
.ends
