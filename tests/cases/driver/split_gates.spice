* A hand-written stage (not a kit cell) whose pull-up and pull-down have gates of their own, A and B:
* both networks conduct at A=0, B=1 and neither does at A=1, B=0.
.subckt split_gates A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.1f
.ends
