* ebufn_2 at tt: TE_B 0 -> 1 with Z driven high (XHI) and low (XLO), each pulled to the opposite rail through r_pull_ohm.
.lib ${models} tt
.include ${options}
.include ${netlist}
.temp 25
.param vdd_v=1.8
.param r_pull_ohm=${r_pull_ohm} load_ff=${load_ff} slew_ps=${slew_ps}
.param t_first_ps=${t_first_ps} t_stop_ps=${t_stop_ps} t_max_step_ps=${t_max_step_ps}
.param ramp_s={slew_ps*1e-12/0.6}

VPWR VPWR 0 {vdd_v}
VPB VPB 0 {vdd_v}
VNB VNB 0 0
VGND VGND 0 0
VTEB TE_B 0 PWL(0 0 {t_first_ps*1e-12} 0 {t_first_ps*1e-12+ramp_s} {vdd_v})

XHI VPWR TE_B VGND VNB VPB VPWR ZHI sky130_fd_sc_hd__ebufn_2
CHI ZHI 0 {load_ff*1e-15}
RHI ZHI 0 {r_pull_ohm}

XLO VGND TE_B VGND VNB VPB VPWR ZLO sky130_fd_sc_hd__ebufn_2
CLO ZLO 0 {load_ff*1e-15}
RLO ZLO VPWR {r_pull_ohm}

.control
tran 0.1p ${t_stop_ps}p 0 ${t_max_step_ps}p
wrdata ${out} v(te_b) v(zhi) v(zlo)
.endc
.end
