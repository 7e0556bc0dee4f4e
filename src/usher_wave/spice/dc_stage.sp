* ${cell} at ${corner}: DC sweep of stage ${stage_index} (the output stage) alone, gate net ${gate_net}
* driven from node g, output net ${output_net} held at node out.
* One dc with two sources: VO (inner) from ${vout_start_v} to ${vout_stop_v} V, VG (outer) from
* ${vgate_start_v} to ${vgate_stop_v} V, ${points} points each. The output runs past both rails, where an
* overdriven line's reflections take the near end (design-review R5).
* Recorded: the output current (i(VO), positive out of the stage), the current from VPWR (-i(VPWR)), the
* current into VGND (i(VGND)) and the body currents. Nets outside the stage that its capacitors reach sit
* on VGND. vg_v and vo_v set the two sources for a plain op at one bias.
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
.dc VO ${vout_start_v} ${vout_stop_v} ${vout_step_v} VG ${vgate_start_v} ${vgate_stop_v} ${vgate_step_v}
.save v(g) v(out) i(VO) i(VG) i(VPWR) i(VGND) i(VPB) i(VNB)
.end
