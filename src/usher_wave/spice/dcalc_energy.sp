* ${cell} at ${corner}: A rising and falling once with TE_B low, Z into load_ff, for the supply energy of a cycle.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd_v=${vdd_v} slew_ps=${slew_ps} ramp_over_slew=${ramp_over_slew} load_ff=${load_ff}
.param t_first_ps=${t_first_ps} t_hold_ps=${t_hold_ps} ramp_ps={slew_ps*ramp_over_slew}

VPWR VPWR 0 {vdd_v}
VPB VPB 0 {vdd_v}
VGND VGND 0 0
VNB VNB 0 0
VTE_B TE_B 0 0
VA A 0 PULSE(0 {vdd_v} {t_first_ps*1e-12} {ramp_ps*1e-12} {ramp_ps*1e-12} {t_hold_ps*1e-12} 1)
X1 A TE_B VGND VNB VPB VPWR Z ${cell}
CL Z 0 {load_ff*1e-15}

.control
set num_threads=1
tran ${t_step_ps}p ${t_stop_ps}p 0 ${t_max_step_ps}p
meas tran rest_vpwr_a find i(vpwr) at=${t_rest_s}
meas tran rest_vpb_a find i(vpb) at=${t_rest_s}
meas tran vpwr_c integ i(vpwr) from=0 to=${t_end_s}
meas tran vpb_c integ i(vpb) from=0 to=${t_end_s}
meas tran z_high_v find v(z) at=${t_high_s}
meas tran z_end_v find v(z) at=${t_end_s}
.endc
.end
