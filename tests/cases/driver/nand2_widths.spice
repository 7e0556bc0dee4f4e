* A hand-written two-input NAND (not a kit cell) whose A fingers are wider than its B fingers: the pull-up
* is one level, and the pull-down a stack with A's two fingers toward Y and B's on VGND at stack node n1.
.subckt nand2_widths A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
X3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
X4 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.4 l=0.15
X5 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.35 l=0.15
C0 Y VGND 0.1f
C1 n1 VGND 0.02f
C2 A VPWR 0.05f
.ends
