* sky130_fd_sc_hd__inv_2 at ${corner}: delay and transition by ngspice's own .meas at one point.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param ramp_s={${slew_ps}*1e-12*${ramp_over_slew}}
.param v50={0.5*vdd} v20={0.2*vdd} v80={0.8*vdd}
X1 ${ports} sky130_fd_sc_hd__inv_2
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VIN A 0 PULSE(0 {vdd} ${t_first_ps}p {ramp_s} {ramp_s} ${t_hold_ps}p 1)
VQ Y QL 0
CL QL 0 ${load_ff}f
.tran ${tmax_ps}p ${t_stop_ps}p 0 ${tmax_ps}p
* A rises first, so Y falls first
.meas tran cell_fall TRIG v(A) VAL=v50 RISE=1 TARG v(Y) VAL=v50 FALL=1
.meas tran fall_transition TRIG v(Y) VAL=v80 FALL=1 TARG v(Y) VAL=v20 FALL=1
.meas tran cell_rise TRIG v(A) VAL=v50 FALL=1 TARG v(Y) VAL=v50 RISE=1
.meas tran rise_transition TRIG v(Y) VAL=v20 RISE=1 TARG v(Y) VAL=v80 RISE=1
.end
