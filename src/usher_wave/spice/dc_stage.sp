* ${cell} at ${corner}: DC sweep of output stage ${stage_index} alone, gate net ${gate_net} on g, output net ${output_net} on out${held_title}.
.lib ${models} ${section}
.include ${options}
.temp ${temp_c}
.param vdd=${vdd_v}
.param vg_v=0 vo_v=0
${stage_netlist}
XS ${stage_nodes} ${stage_subckt}
VG g 0 {vg_v}
VO out 0 {vo_v}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${held_sources}
* VO runs past both rails, because an overdriven line's reflections take the near end there
.dc VO ${vout_start_v} ${vout_stop_v} ${vout_step_v} VG ${vgate_start_v} ${vgate_stop_v} ${vgate_step_v}
.save v(g) v(out) i(VO) i(VG) i(VPWR) i(VGND) i(VPB) i(VNB)
.end
