* dlat_n: Lucil's negative D latch, the hand-written schematic of the lab: Q follows D while
* GATE_N is low and holds the value D had when GATE_N rose.
* Ports in the interface's order (the Verilog model's): D GATE_N Q VPWR VGND VPB VNB.
* The stages of dlat_p with the clock's senses exchanged:
*   I0  G = !GATE_N;
*   C1  the input stage: X = !D while GATE_N is low (pfet stack clocked by GATE_N, nfet stack
*       by G), off while GATE_N is high;
*   C2  the keeper: X = !Y while GATE_N is high (pfet stack clocked by G, nfet stack by GATE_N);
*   I1  Y = !X, the keeper's input; I2  Q = !X, the output.
* Data devices at the rails, clocked devices at X. Every nfet W 0.42 um, every pfet W 0.55 um,
* L 0.15 um (spec/lucil-project.toml, [cells.dlat_n]); the device names are the kit's.
* LVS: lucil lvs LAYOUT labs/dlat_n/dlat_n.spice dlat_n --ports D,GATE_N,Q,VPWR,VGND,VPB,VNB --out DIR

.subckt dlat_n D GATE_N Q VPWR VGND VPB VNB
* I0: G = !GATE_N
XMN0 G GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 G GATE_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* C1: X = !D while GATE_N = 0
XMP1 PA D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP2 X GATE_N PA VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN2 X G NA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 NA D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C2: X = !Y while GATE_N = 1
XMP3 PB Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP4 X G PB VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN4 X GATE_N NB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 NB Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* I1: Y = !X
XMN5 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* I2: Q = !X
XMN6 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
