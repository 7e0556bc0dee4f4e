* ${cell} at ${corner}: input ${in_pin} pulsed${held_title}, output ${out_pin} into a lossless LTRA line given by its inductance and capacitance per length, open far end with a receiver capacitance.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param slew_ps=20 l_nh_per_mm=3 c_ff_per_mm=1 length_mm=1 c_rx_ff=2 t_first_ps=20 t_hold_ps=2000
.param ramp_s={slew_ps*1e-12*${ramp_over_slew}}
X1 ${ports} ${cell}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${held_inputs}
VIN ${in_pin} 0 PULSE(0 {vdd} {t_first_ps*1e-12} {ramp_s} {ramp_s} {t_hold_ps*1e-12} 1)
OLINE ${out_pin} 0 FAR 0 LOSSLESS
* REL and ABS at 10 thin the line's breakpoints, as on the T line: at 1 the step collapsed at a stop time on a whole number of TD
.model LOSSLESS LTRA R=0 G=0 L={l_nh_per_mm*1e-6} C={c_ff_per_mm*1e-12} LEN={length_mm*1e-3} REL=10 ABS=10
CRX FAR 0 {c_rx_ff*1e-15}
.save ${vectors}
.end
