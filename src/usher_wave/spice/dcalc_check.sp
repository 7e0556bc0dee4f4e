* ${cell} at ${corner}: A rising and falling with TE_B low, and TE_B falling with A high and low, each into load_ff on Z.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd_v=${vdd_v} slew_ps=${slew_ps} ramp_over_slew=${ramp_over_slew} load_ff=${load_ff}
.param t_first_ps=${t_first_ps} ramp_ps={slew_ps*ramp_over_slew}
.param t_start_s={t_first_ps*1e-12} t_end_s={(t_first_ps+ramp_ps)*1e-12}

VPWR VPWR 0 {vdd_v}
VPB VPB 0 {vdd_v}
VGND VGND 0 0
VNB VNB 0 0
VHIGH HIGH 0 {vdd_v}
VLOW LOW 0 0
VRISE RISE 0 PWL(0 0 {t_start_s} 0 {t_end_s} {vdd_v})
VFALL FALL 0 PWL(0 {vdd_v} {t_start_s} {vdd_v} {t_end_s} 0)

XA_RISE RISE LOW VGND VNB VPB VPWR Z_A_RISE ${cell}
CA_RISE Z_A_RISE 0 {load_ff*1e-15}
XA_FALL FALL LOW VGND VNB VPB VPWR Z_A_FALL ${cell}
CA_FALL Z_A_FALL 0 {load_ff*1e-15}
XENABLE_RISE HIGH FALL VGND VNB VPB VPWR Z_ENABLE_RISE ${cell}
CENABLE_RISE Z_ENABLE_RISE 0 {load_ff*1e-15}
XENABLE_FALL LOW FALL VGND VNB VPB VPWR Z_ENABLE_FALL ${cell}
CENABLE_FALL Z_ENABLE_FALL 0 {load_ff*1e-15}
* Z floats until TE_B falls, so each enabled output starts at the rail opposite the level that A drives
.ic v(Z_ENABLE_RISE)=0 v(Z_ENABLE_FALL)={vdd_v}

.control
set num_threads=1
tran ${t_step_ps}p ${t_stop_ps}p 0 ${t_max_step_ps}p
meas tran a_rise_before_v find v(z_a_rise) at=${t_first_s}
meas tran a_fall_before_v find v(z_a_fall) at=${t_first_s}
meas tran enable_rise_before_v find v(z_enable_rise) at=${t_first_s}
meas tran enable_fall_before_v find v(z_enable_fall) at=${t_first_s}
meas tran a_rise_delay_s trig v(rise) val=${input_rise_v} rise=1 targ v(z_a_rise) val=${output_rise_v} rise=1
meas tran a_fall_delay_s trig v(fall) val=${input_fall_v} fall=1 targ v(z_a_fall) val=${output_fall_v} fall=1
meas tran enable_rise_delay_s trig v(fall) val=${input_fall_v} fall=1 targ v(z_enable_rise) val=${output_rise_v} rise=1
meas tran enable_fall_delay_s trig v(fall) val=${input_fall_v} fall=1 targ v(z_enable_fall) val=${output_fall_v} fall=1
meas tran a_rise_thresholds_s trig v(z_a_rise) val=${lower_rise_v} rise=1 targ v(z_a_rise) val=${upper_rise_v} rise=1
meas tran a_fall_thresholds_s trig v(z_a_fall) val=${upper_fall_v} fall=1 targ v(z_a_fall) val=${lower_fall_v} fall=1
meas tran enable_rise_thresholds_s trig v(z_enable_rise) val=${lower_rise_v} rise=1 targ v(z_enable_rise) val=${upper_rise_v} rise=1
meas tran enable_fall_thresholds_s trig v(z_enable_fall) val=${upper_fall_v} fall=1 targ v(z_enable_fall) val=${lower_fall_v} fall=1
.endc
.end
