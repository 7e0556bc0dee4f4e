* ${cell} at ${corner}: input ${in_pin} pulsed${held_title}, output ${out_pin} into a lossless T line with an open far end and a receiver capacitance.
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
* REL and ABS at 10 thin the line's slope breakpoints: at 1 the step collapsed (timestep too small) once the line settled
TLINE ${out_pin} 0 FAR 0 Z0={z0_ohm} TD={td_ps*1e-12} REL=10 ABS=10
CRX FAR 0 {c_rx_ff*1e-15}
.save ${vectors}
.end
