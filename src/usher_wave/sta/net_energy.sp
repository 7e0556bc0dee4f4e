* ${cell} at ${corner}: input ${in_pin} rises and falls once${held_title}, output ${out_pin} into ${line_title} with an open far end and the receivers' capacitance.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param rise_slew_ps=${rise_slew_ps} fall_slew_ps=${fall_slew_ps} c_rx_ff=${receiver_ff} t_first_ps=20 t_hold_ps=1000
.param ${line_values}
.param rise_ramp_s={rise_slew_ps*1e-12*${ramp_over_slew}} fall_ramp_s={fall_slew_ps*1e-12*${ramp_over_slew}}
* in_v0, the input before its first edge, is set to either level for the operating points
.param in_v0=0
X1 ${ports} ${cell}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${held_inputs}
VIN ${in_pin} 0 PULSE({in_v0} {vdd} {t_first_ps*1e-12} {rise_ramp_s} {fall_ramp_s} {t_hold_ps*1e-12} 1)
${line}
CRX FAR 0 {c_rx_ff*1e-15}
.save ${vectors}
.end
