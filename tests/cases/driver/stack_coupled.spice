* A hand-written cell (not a kit cell): an inverter from A to na, then a NAND of na and B whose
* stack node n1 is coupled by C1 to A, a net that is no terminal of the NAND stage.
.subckt stack_coupled A B VGND VNB VPB VPWR Y
X0 na A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
X1 na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y na n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.1f
C1 n1 A 0.01f
.ends
