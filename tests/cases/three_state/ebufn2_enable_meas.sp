* sky130_fd_sc_hd__ebufn_2 at ${corner}: enable from the opposite rail, Z rising in XHI (A high) and falling in XLO (A low), by .meas.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
.param slew_ps=${slew_ps} load_ff=${load_ff} t_first_ps=${t_first_ps} t_hold_ps=${t_hold_ps}
.param ramp_s={slew_ps*1e-12*${ramp_over_slew}}
.param v50={0.5*vdd} v20={0.2*vdd} v80={0.8*vdd}
* ports A TE_B VGND VNB VPB VPWR Z
XHI VPWR TE_B VGND VNB VPB VPWR ZHI sky130_fd_sc_hd__ebufn_2
XLO VGND TE_B VGND VNB VPB VPWR ZLO sky130_fd_sc_hd__ebufn_2
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VTE_B TE_B 0 PULSE({vdd} 0 {t_first_ps*1e-12} {ramp_s} {ramp_s} {t_hold_ps*1e-12} 1)
CHI ZHI 0 {load_ff*1e-15}
CLO ZLO 0 {load_ff*1e-15}
* Z floats until TE_B falls, so .ic holds it at the rail opposite the level that A drives
.ic v(ZHI)=0 v(ZLO)={vdd}
.tran ${tmax_ps}p ${t_stop_ps}p 0 ${tmax_ps}p
.meas tran enable_rise TRIG v(TE_B) VAL=v50 FALL=1 TARG v(ZHI) VAL=v50 RISE=1
.meas tran enable_rise_transition TRIG v(ZHI) VAL=v20 RISE=1 TARG v(ZHI) VAL=v80 RISE=1
.meas tran enable_fall TRIG v(TE_B) VAL=v50 FALL=1 TARG v(ZLO) VAL=v50 FALL=1
.meas tran enable_fall_transition TRIG v(ZLO) VAL=v80 FALL=1 TARG v(ZLO) VAL=v20 FALL=1
.end
