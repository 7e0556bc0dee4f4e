* sky130_fd_sc_hd__inv_2 at ${corner}: charge through each source on either edge, by ngspice's own .meas INTEG.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param ramp_s={${slew_ps}*1e-12*${ramp_over_slew}}
X1 ${ports} sky130_fd_sc_hd__inv_2
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VIN A 0 PULSE(0 {vdd} ${t_first_ps}p {ramp_s} {ramp_s} ${t_hold_ps}p 1)
VQ Y QL 0
CL QL 0 ${load_ff}f
.tran ${tmax_ps}p ${t_stop_ps}p 0 ${tmax_ps}p
* A rises at t_first (Y falls) and falls at t_second (Y rises)
.meas tran q_in_a_rise INTEG i(VIN) FROM=${t_first_ps}p TO=${t_second_ps}p
.meas tran q_in_a_fall INTEG i(VIN) FROM=${t_second_ps}p TO=${t_stop_ps}p
.meas tran q_vpwr_y_fall INTEG i(VPWR) FROM=${t_first_ps}p TO=${t_second_ps}p
.meas tran q_vpwr_y_rise INTEG i(VPWR) FROM=${t_second_ps}p TO=${t_stop_ps}p
.meas tran q_vpb_y_fall INTEG i(VPB) FROM=${t_first_ps}p TO=${t_second_ps}p
.meas tran q_vpb_y_rise INTEG i(VPB) FROM=${t_second_ps}p TO=${t_stop_ps}p
.meas tran q_load_y_fall INTEG i(VQ) FROM=${t_first_ps}p TO=${t_second_ps}p
.meas tran q_load_y_rise INTEG i(VQ) FROM=${t_second_ps}p TO=${t_stop_ps}p
.end
