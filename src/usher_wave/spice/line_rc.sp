* ${cell} at ${corner}: input ${in_pin} pulsed${held_title}, output ${out_pin} into an RC ladder of ${sections} pi sections given per length, open far end with a receiver capacitance.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param slew_ps=20 r_ohm_per_mm=100 c_ff_per_mm=200 length_mm=1 c_rx_ff=2 t_first_ps=20 t_hold_ps=2000
.param sections=${sections}
.param ramp_s={slew_ps*1e-12*${ramp_over_slew}}
.param r_section={r_ohm_per_mm*length_mm/sections} c_section={c_ff_per_mm*1e-15*length_mm/sections}
X1 ${ports} ${cell}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${held_inputs}
VIN ${in_pin} 0 PULSE(0 {vdd} {t_first_ps*1e-12} {ramp_s} {ramp_s} {t_hold_ps*1e-12} 1)
${ladder}
CRX FAR 0 {c_rx_ff*1e-15}
.save ${vectors}
.end
