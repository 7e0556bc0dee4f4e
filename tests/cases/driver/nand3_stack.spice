* A hand-written three-input NAND (not a kit cell): one stage whose pull-down is a stack of three levels,
* A toward Y, then B, then C on VGND, with stack nodes n1 and n2.
.subckt nand3_stack A B C VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.1f
C1 n1 VGND 0.02f
C2 n2 VGND 0.02f
.ends
