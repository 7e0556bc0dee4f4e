* A hand-written two-inverter buffer (not a kit cell) for tests/test_playback.py: the playback's inner net
* mid and the output stage's sources. Its stages borrow inv_2's tables.
.subckt two_stage A VGND VNB VPB VPWR X
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 mid VGND 0.3f
C1 X VPWR 0.2f
C2 A mid 0.1f
.ends
