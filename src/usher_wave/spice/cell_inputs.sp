* ${cell} at ${corner}: inputs ${in_pins}, each a pulse or held, output ${out_pin} into a load capacitance.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param slew_ps=100 load_ff=1 t_first_ps=20 t_hold_ps=1000
${level_params}
.param ramp_s={slew_ps*1e-12*${ramp_over_slew}}
X1 ${ports} ${cell}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${input_sources}
* VQ, a 0 V source, measures the charge delivered to the load
VQ ${out_pin} QL 0
CL QL 0 {load_ff*1e-15}
.save ${saves}
.end
