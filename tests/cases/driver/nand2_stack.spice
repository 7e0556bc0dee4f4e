* A hand-written two-input NAND (not a kit cell): one channel-connected stage with two gate nets and
* the pull-down stack node n1, for tests/test_driver.py (stage splitting of a multi-input stage).
.subckt nand2_stack A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.1f
C1 n1 VNB 0.02f $ a comment after the value
C2 A VPWR 0.05f
.ends
