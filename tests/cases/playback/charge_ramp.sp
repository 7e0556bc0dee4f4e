* ${subckt} at a fixed gate of ${gate_v} V, its output ramped up on one copy and down on the other, for the charge path of the playback.
.include ${options}
.include ${playback}
VPWR vpwr 0 ${vdd_v}
VPB vpb 0 ${vdd_v}
VGND vgnd 0 0
VNB vnb 0 0
VGUP gup 0 ${gate_v}
VGDOWN gdown 0 ${gate_v}
XUP gup up vpwr vgnd vpb vnb vpwr vgnd ${subckt}
XDOWN gdown down vpwr vgnd vpb vnb vpwr vgnd ${subckt}
VUP up 0 PWL(0 ${low_v} ${start_ps}p ${low_v} ${stop_ps}p ${high_v})
VDOWN down 0 PWL(0 ${high_v} ${start_ps}p ${high_v} ${stop_ps}p ${low_v})
.control
set numdgt=12
tran 0.5p ${stop_ps}p
meas tran out_up_a find i(vup) at=${at_ps}p
meas tran out_down_a find i(vdown) at=${at_ps}p
meas tran gate_up_a find i(vgup) at=${at_ps}p
meas tran gate_down_a find i(vgdown) at=${at_ps}p
.endc
.end
