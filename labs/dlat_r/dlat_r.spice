* dlat_r: Lucil's positive D latch with an active-low reset, the hand-written schematic of the
* lab: while RESET_B is low Q is low whatever D and GATE do; while RESET_B is high it is dlat_p
* (Q follows D while GATE is high and holds the value D had when GATE fell).
* Ports in the interface's order (the Verilog model's): D GATE RESET_B Q VPWR VGND VPB VNB.
* dlat_p's stages (I0, C1, C2, I1, I2), with the reset:
*   MPR pulls the stored node X high while RESET_B is low (so that Q = !X is low);
*   MNR is the one tail of both clocked inverters' nfet stacks (node T), off while RESET_B is
*       low, so that no stack fights MPR.
* Data devices at T or VPWR, clocked devices at X. Every nfet W 0.42 um, every pfet W 0.55 um,
* L 0.15 um (spec/lucil-project.toml, [cells.dlat_r]); the device names are the kit's.
* LVS: lucil lvs LAYOUT labs/dlat_r/dlat_r.spice dlat_r --ports D,GATE,RESET_B,Q,VPWR,VGND,VPB,VNB --out DIR

.subckt dlat_r D GATE RESET_B Q VPWR VGND VPB VNB
* I0: GN = !GATE
XMN0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* C1: X = !D while GATE = 1 (and RESET_B = 1)
XMP1 PA D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP2 X GN PA VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN2 X GATE NA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 NA D T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C2: X = !Y while GATE = 0 (and RESET_B = 1)
XMP3 PB Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP4 X GATE PB VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN4 X GN NB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 NB Y T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset: the tail and the pull-up
XMNR T RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPR X RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* I1: Y = !X
XMN5 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* I2: Q = !X
XMN6 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
