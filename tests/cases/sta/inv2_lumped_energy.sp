* sky130_fd_sc_hd__inv_2 at ${corner}: input A rises and falls once, output Y into the line's total capacitance T0/Z0 and the receivers' capacitance, supply charge by .meas INTEG.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param rise_slew_ps=${rise_slew_ps} fall_slew_ps=${fall_slew_ps} line_ff=${line_ff} c_rx_ff=${receiver_ff}
.param t_first_ps=20 t_hold_ps=${t_hold_ps}
.param rise_ramp_s={rise_slew_ps*1e-12*${ramp_over_slew}} fall_ramp_s={fall_slew_ps*1e-12*${ramp_over_slew}}
X1 ${ports} sky130_fd_sc_hd__inv_2
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VIN A 0 PULSE(0 {vdd} {t_first_ps*1e-12} {rise_ramp_s} {fall_ramp_s} {t_hold_ps*1e-12} 1)
CLINE Y 0 {line_ff*1e-15}
CRX Y 0 {c_rx_ff*1e-15}
.tran ${step_ps}p ${t_stop_ps}p 0 ${step_ps}p
* the input falls at t_second
.meas tran q_vpwr_first INTEG i(VPWR) FROM=0 TO=${t_second_ps}p
.meas tran q_vpb_first INTEG i(VPB) FROM=0 TO=${t_second_ps}p
.meas tran q_vpwr_second INTEG i(VPWR) FROM=${t_second_ps}p TO=${t_stop_ps}p
.meas tran q_vpb_second INTEG i(VPB) FROM=${t_second_ps}p TO=${t_stop_ps}p
.meas tran y_first_end FIND v(Y) AT=${t_second_ps}p
.meas tran y_second_end FIND v(Y) AT=${t_stop_ps}p
.end
