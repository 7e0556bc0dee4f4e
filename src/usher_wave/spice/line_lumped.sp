* ${cell} at ${corner}: input ${in_pin} pulsed${held_title}, output ${out_pin} into the line's total capacitance T0/Z0 and the receiver capacitance.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param slew_ps=20 z0_ohm=1000 td_ps=100 c_rx_ff=2 t_first_ps=20 t_hold_ps=2000
.param ramp_s={slew_ps*1e-12*${ramp_over_slew}}
X1 ${ports} ${cell}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${held_inputs}
VIN ${in_pin} 0 PULSE(0 {vdd} {t_first_ps*1e-12} {ramp_s} {ramp_s} {t_hold_ps*1e-12} 1)
CLINE ${out_pin} 0 {td_ps*1e-12/z0_ohm}
CRX ${out_pin} 0 {c_rx_ff*1e-15}
.save ${vectors}
.end
