* sky130_fd_sc_hd__ebufn_2 at ${corner}: charge of Z with the driver off (TE_B high) and A at a_v, Z driven by VZ alone, by .meas INTEG.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param slew_ps=${slew_ps} t_first_ps=${t_first_ps} t_hold_ps=${t_hold_ps} a_v=${a_v}
.param ramp_s={slew_ps*1e-12*${ramp_over_slew}}
X1 ${ports} sky130_fd_sc_hd__ebufn_2
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VA A 0 {a_v}
VTE_B TE_B 0 {vdd}
VZ Z 0 PULSE(0 {vdd} {t_first_ps*1e-12} {ramp_s} {ramp_s} {t_hold_ps*1e-12} 1)
.tran ${tmax_ps}p ${t_stop_ps}p 0 ${tmax_ps}p
* Z rises at t_first and falls at t_second
.meas tran q_z_rise INTEG i(VZ) FROM=${t_first_ps}p TO=${t_second_ps}p
.meas tran q_z_fall INTEG i(VZ) FROM=${t_second_ps}p TO=${t_stop_ps}p
.end
