* ${cell} at ${corner}: TE_B rising, Z held high (ZH) and low (ZL) against r_pull_ohm to the opposite rail.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd_v=${vdd_v} slew_ps=${slew_ps} ramp_over_slew=${ramp_over_slew} load_ff=${load_ff} r_pull_ohm=${r_pull_ohm}
.param t_first_ps=${t_first_ps} ramp_ps={slew_ps*ramp_over_slew}
* the control block reads these as vectors of the const plot
.csparam vdd_v={vdd_v} t_first_s={t_first_ps*1e-12}

VPWR VPWR 0 {vdd_v}
VPB VPB 0 {vdd_v}
VGND VGND 0 0
VNB VNB 0 0
VTE_B TE_B 0 PWL(0 0 {t_first_ps*1e-12} 0 {(t_first_ps+ramp_ps)*1e-12} {vdd_v})

XH VPWR TE_B VGND VNB VPB VPWR ZH ${cell}
CH ZH 0 {load_ff*1e-15}
RH ZH VGND {r_pull_ohm}

XL VGND TE_B VGND VNB VPB VPWR ZL ${cell}
CL ZL 0 {load_ff*1e-15}
RL ZL VPWR {r_pull_ohm}

.control
set num_threads=1
tran ${t_step_ps}p ${t_stop_ps}p 0 ${t_max_step_ps}p
let te_b_half_v = const.vdd_v / 2
let t_first_s = const.t_first_s
meas tran zh_before_v find v(zh) at=$$&t_first_s
meas tran zl_before_v find v(zl) at=$$&t_first_s
let zh_moved_v = zh_before_v - 0.1 * const.vdd_v
let zl_moved_v = zl_before_v + 0.1 * const.vdd_v
meas tran fall_delay_s trig v(te_b) val=$$&te_b_half_v rise=1 targ v(zh) val=$$&zh_moved_v fall=1
meas tran rise_delay_s trig v(te_b) val=$$&te_b_half_v rise=1 targ v(zl) val=$$&zl_moved_v rise=1
.endc
.end
