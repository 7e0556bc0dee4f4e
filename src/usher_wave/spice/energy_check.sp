* ${cell} at ${corner}: ${pin} pulsed once by the library's ramp (${side}), ${out_pin} into load_ff behind a 0 V source, for the supply energy of each whole edge.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd_v=${vdd_v} slew_ps=${slew_ps} ramp_over_slew=${ramp_over_slew} load_ff=${load_ff}
.param t_first_ps=${t_first_ps} t_hold_ps=${t_hold_ps} ramp_ps={slew_ps*ramp_over_slew}
.param v_start=${v_start} v_pulse=${v_pulse}

VPWR VPWR 0 {vdd_v}
VPB VPB 0 {vdd_v}
VGND VGND 0 0
VNB VNB 0 0
V${pin} ${pin} 0 PULSE({v_start} {v_pulse} {t_first_ps*1e-12} {ramp_ps*1e-12} {ramp_ps*1e-12} {t_hold_ps*1e-12} 1)
${side_sources}
X1 ${ports} ${cell}
VQ ${out_pin} QL 0
CL QL 0 {load_ff*1e-15}
* a three-state output that starts disabled floats, so it is started at the rail opposite its first edge
.ic v(QL)=${out_start_v}

.control
set num_threads=1
tran ${t_step_ps}p ${t_stop_ps}p 0 ${t_max_step_ps}p
meas tran first_vpwr_c integ i(vpwr) from=${t_first_s} to=${t_second_s}
meas tran first_vpb_c integ i(vpb) from=${t_first_s} to=${t_second_s}
meas tran first_rest_vpwr_a find i(vpwr) at=${t_second_s}
meas tran first_rest_vpb_a find i(vpb) at=${t_second_s}
meas tran first_early_vpwr_a find i(vpwr) at=${t_first_early_s}
meas tran first_early_vpb_a find i(vpb) at=${t_first_early_s}
meas tran first_start_v find v(ql) at=${t_first_s}
meas tran first_end_v find v(ql) at=${t_second_s}
meas tran second_vpwr_c integ i(vpwr) from=${t_second_s} to=${t_end_s}
meas tran second_vpb_c integ i(vpb) from=${t_second_s} to=${t_end_s}
meas tran second_rest_vpwr_a find i(vpwr) at=${t_end_s}
meas tran second_rest_vpb_a find i(vpb) at=${t_end_s}
meas tran second_early_vpwr_a find i(vpwr) at=${t_second_early_s}
meas tran second_early_vpb_a find i(vpb) at=${t_second_early_s}
meas tran second_start_v find v(ql) at=${t_second_s}
meas tran second_end_v find v(ql) at=${t_end_s}
.endc
.end
