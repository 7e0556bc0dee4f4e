* two_stage playback at ${vdd_v} V: X1 with A low and its output loaded to VPWR, X2 with A high and its output loaded to VGND.
.include ${options}
.include ${playback}
X1 A1 VGND VNB VPB VPWR Y1 two_stage
X2 A2 VGND VNB VPB VPWR Y2 two_stage
VPWR VPWR 0 ${vdd_v}
VPB VPB 0 ${vdd_v}
VGND VGND 0 0
VNB VNB 0 0
VA1 A1 0 0
VA2 A2 0 ${vdd_v}
RL1 Y1 VPWR ${load_ohm}
RL2 Y2 0 ${load_ohm}
.control
set numdgt=12
op
print ${vectors}
.endc
.end
