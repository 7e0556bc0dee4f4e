* sky130_fd_sc_hd__nand2_4 at ${corner}: B switching with A held high, delay and transition by ngspice's own .meas.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param slew_ps=${slew_ps} load_ff=${load_ff} t_first_ps=${t_first_ps} t_hold_ps=${t_hold_ps}
.param ramp_s={slew_ps*1e-12*${ramp_over_slew}}
.param v50={0.5*vdd} v20={0.2*vdd} v80={0.8*vdd}
X1 ${ports} sky130_fd_sc_hd__nand2_4
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VA A 0 {vdd}
VB B 0 PULSE(0 {vdd} {t_first_ps*1e-12} {ramp_s} {ramp_s} {t_hold_ps*1e-12} 1)
CL Y 0 {load_ff*1e-15}
.tran ${tmax_ps}p ${t_stop_ps}p 0 ${tmax_ps}p
* B rises first, so Y falls first
.meas tran cell_fall TRIG v(B) VAL=v50 RISE=1 TARG v(Y) VAL=v50 FALL=1
.meas tran fall_transition TRIG v(Y) VAL=v80 FALL=1 TARG v(Y) VAL=v20 FALL=1
.meas tran cell_rise TRIG v(B) VAL=v50 FALL=1 TARG v(Y) VAL=v50 RISE=1
.meas tran rise_transition TRIG v(Y) VAL=v20 RISE=1 TARG v(Y) VAL=v80 RISE=1
.end
