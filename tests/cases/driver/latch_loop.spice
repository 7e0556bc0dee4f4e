* A hand-written latch (not a kit cell): an input inverter, a storage loop and an output inverter.
.subckt latch_loop A VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 n1 n2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
X4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X7 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
C0 Y VGND 0.1f
.ends
