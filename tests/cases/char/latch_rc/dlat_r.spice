* dlat_r: an RC case written from labs/dlat_r/dlat_r.spice by a script (not an extraction): every device
* terminal on a node of its own (NET.tK), a 30 ohm resistor from it to its net, and 0.2 fF from
* each net to VGND, so that the netlist has the shape of `lucil extract --rc` output (it passes
* the RC check). For the latch tests of crates/char; its figures are this case's, not the cell's.
.subckt dlat_r D GATE RESET_B Q VPWR VGND VPB VNB
XMN0 GN.t1 GATE.t2 VGND.t3 VNB.t4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 GN.t5 GATE.t6 VPWR.t7 VPB.t8 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP1 PA.t9 D.t10 VPWR.t11 VPB.t12 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP2 X.t13 GN.t14 PA.t15 VPB.t16 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2 X.t17 GATE.t18 NA.t19 VNB.t20 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 NA.t21 D.t22 T.t23 VNB.t24 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 PB.t25 Y.t26 VPWR.t27 VPB.t28 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP4 X.t29 GATE.t30 PB.t31 VPB.t32 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN4 X.t33 GN.t34 NB.t35 VNB.t36 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 NB.t37 Y.t38 T.t39 VNB.t40 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNR T.t41 RESET_B.t42 VGND.t43 VNB.t44 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPR X.t45 RESET_B.t46 VPWR.t47 VPB.t48 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN5 Y.t49 X.t50 VGND.t51 VNB.t52 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 Y.t53 X.t54 VPWR.t55 VPB.t56 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN6 Q.t57 X.t58 VGND.t59 VNB.t60 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Q.t61 X.t62 VPWR.t63 VPB.t64 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
R1 GN GN.t1 30
R2 GATE GATE.t2 30
R3 VGND VGND.t3 30
R4 VNB VNB.t4 30
R5 GN GN.t5 30
R6 GATE GATE.t6 30
R7 VPWR VPWR.t7 30
R8 VPB VPB.t8 30
R9 PA PA.t9 30
R10 D D.t10 30
R11 VPWR VPWR.t11 30
R12 VPB VPB.t12 30
R13 X X.t13 30
R14 GN GN.t14 30
R15 PA PA.t15 30
R16 VPB VPB.t16 30
R17 X X.t17 30
R18 GATE GATE.t18 30
R19 NA NA.t19 30
R20 VNB VNB.t20 30
R21 NA NA.t21 30
R22 D D.t22 30
R23 T T.t23 30
R24 VNB VNB.t24 30
R25 PB PB.t25 30
R26 Y Y.t26 30
R27 VPWR VPWR.t27 30
R28 VPB VPB.t28 30
R29 X X.t29 30
R30 GATE GATE.t30 30
R31 PB PB.t31 30
R32 VPB VPB.t32 30
R33 X X.t33 30
R34 GN GN.t34 30
R35 NB NB.t35 30
R36 VNB VNB.t36 30
R37 NB NB.t37 30
R38 Y Y.t38 30
R39 T T.t39 30
R40 VNB VNB.t40 30
R41 T T.t41 30
R42 RESET_B RESET_B.t42 30
R43 VGND VGND.t43 30
R44 VNB VNB.t44 30
R45 X X.t45 30
R46 RESET_B RESET_B.t46 30
R47 VPWR VPWR.t47 30
R48 VPB VPB.t48 30
R49 Y Y.t49 30
R50 X X.t50 30
R51 VGND VGND.t51 30
R52 VNB VNB.t52 30
R53 Y Y.t53 30
R54 X X.t54 30
R55 VPWR VPWR.t55 30
R56 VPB VPB.t56 30
R57 Q Q.t57 30
R58 X X.t58 30
R59 VGND VGND.t59 30
R60 VNB VNB.t60 30
R61 Q Q.t61 30
R62 X X.t62 30
R63 VPWR VPWR.t63 30
R64 VPB VPB.t64 30
C0 D VGND 0.2f
C1 GATE VGND 0.2f
C2 GN VGND 0.2f
C3 NA VGND 0.2f
C4 NB VGND 0.2f
C5 PA VGND 0.2f
C6 PB VGND 0.2f
C7 Q VGND 0.2f
C8 RESET_B VGND 0.2f
C9 T VGND 0.2f
C11 VNB VGND 0.2f
C12 VPB VGND 0.2f
C13 VPWR VGND 0.2f
C14 X VGND 0.2f
C15 Y VGND 0.2f
.ends
