* ${cell} at ${corner}: three-state output ${out_pin} enabled by ${enable_pin}, started at z_start_v, into a load and a pull resistor.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param slew_ps=100 load_ff=1 t_first_ps=20 t_hold_ps=1000
.param z_start_v=0 r_pull_ohm=1e15 pull_v0=0 pull_v1=0
${level_params}
.param ramp_s={slew_ps*1e-12*${ramp_over_slew}}
X1 ${ports} ${cell}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${input_sources}
* VQ, a 0 V source, measures the charge that the cell's pin delivers to the load and the pull resistor
VQ ${out_pin} QL 0
CL QL 0 {load_ff*1e-15}
RPULL QL PULL {r_pull_ohm}
VPULL PULL 0 PULSE({pull_v0} {pull_v1} {t_first_ps*1e-12} {ramp_s} {ramp_s} {t_hold_ps*1e-12} 1)
* a floating output starts where the run puts it, at the opposite rail for an enable
.ic v(QL)={z_start_v}
.save ${saves}
.end
