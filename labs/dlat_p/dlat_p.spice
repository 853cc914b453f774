* dlat_p: Lucil's positive D latch, the hand-written schematic of the lab: Q follows D while
* GATE is high and holds the value D had when GATE fell.
* Ports in the interface's order (the Verilog model's): D GATE Q VPWR VGND VPB VNB.
* Five stages, each a static CMOS stage:
*   I0  GN = !GATE, the gate's complement;
*   C1  the input stage, a clocked inverter: X = !D while GATE is high (its pfet stack is
*       clocked by GN, its nfet stack by GATE), off while GATE is low;
*   C2  the keeper, a clocked inverter: X = !Y while GATE is low (pfet stack clocked by GATE,
*       nfet stack by GN), off while GATE is high;
*   I1  Y = !X, the keeper's input; I2  Q = !X, the output, so that the load on Q never loads
*       the stored node's loop.
* In each clocked inverter the data device sits at the rail and the clocked device at X, as the
* layout draws them (LVS compares series devices in their order). Every nfet W 0.42 um, every
* pfet W 0.55 um, L 0.15 um (spec/lucil-project.toml, [cells.dlat_p]); the device names are the
* kit's, as Magic's extraction names them.
* LVS: lucil lvs LAYOUT labs/dlat_p/dlat_p.spice dlat_p --ports D,GATE,Q,VPWR,VGND,VPB,VNB --out DIR

.subckt dlat_p D GATE Q VPWR VGND VPB VNB
* I0: GN = !GATE
XMN0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* C1: X = !D while GATE = 1
XMP1 PA D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP2 X GN PA VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN2 X GATE NA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 NA D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C2: X = !Y while GATE = 0
XMP3 PB Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP4 X GATE PB VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN4 X GN NB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 NB Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* I1: Y = !X
XMN5 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* I2: Q = !X
XMN6 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
