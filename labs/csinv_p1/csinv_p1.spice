* csinv_p1: Lucil's odd current-starved inverter stage, the hand-written schematic of the lab
* (Y = !A while VSTARVE is fed; the first document, Section III-A, Fig. 9).
* Ports in the interface's order (the Verilog model's): A Y VSTARVE VPWR VGND VPB VNB.
* The pfet's source is the starved supply VSTARVE, which the header's output feeds; its body is
* VPB (the nwell, tied to VPWR by the row's taps), not its source. VPWR itself reaches no device
* of the stage: the rail only passes through.
* Sizes as in spec/lucil-project.toml ([cells.csinv_p1]): nfet W 0.48 um L 0.15 um; pfet
* W 0.48 um L 0.35 um (W/L 1.371, one seventh of csinv_p7's 9.6).
* The device names are the kit's, as Magic's extraction names them.
* LVS: lucil lvs LAYOUT labs/csinv_p1/csinv_p1.spice csinv_p1 --ports A,Y,VSTARVE,VPWR,VGND,VPB,VNB --out DIR

.subckt csinv_p1 A Y VSTARVE VPWR VGND VPB VNB
* pull-down: drain Y, gate A, source VGND, body VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
* starved pull-up: drain Y, gate A, source VSTARVE, body VPB
XMP Y A VSTARVE VPB sky130_fd_pr__pfet_01v8 w=0.48 l=0.35
.ends
