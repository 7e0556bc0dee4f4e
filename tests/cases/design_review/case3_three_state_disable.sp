* Second review of the plan, case 3: the only check of three_state_disable can't catch a factor of 2 or swapped edges
*
* sky130_fd_sc_hd__ebufn_2 (Magic C-only extraction; ports A TE_B VGND VNB VPB VPWR Z as in the kit SPICE),
* TE_B 0 -> 1 (the library's ramp: full swing over slew_ps / 0.6), measured as the plan's section 9 says:
* Z loaded by load_ff plus r_pull_ohm to the opposite rail, delay from TE_B at 50 % to Z moving 10 % of VDD
* from its driven rail.
*   XHI: A = 1, Z driven high, pulled to VGND through RHI (the 1 -> Z edge);
*   XLO: A = 0, Z driven low, pulled to VPWR through RLO (the 0 -> Z edge).
* The plan's one check reruns this deck with another r_pull_ohm.
* Template (Python string.Template): ${models}, ${options}, ${netlist}, ${out} are paths; the named .params
* take the case's values.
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

* Z high, pulled down
XHI VPWR TE_B VGND VNB VPB VPWR ZHI sky130_fd_sc_hd__ebufn_2
CHI ZHI 0 {load_ff*1e-15}
RHI ZHI 0 {r_pull_ohm}

* Z low, pulled up
XLO VGND TE_B VGND VNB VPB VPWR ZLO sky130_fd_sc_hd__ebufn_2
CLO ZLO 0 {load_ff*1e-15}
RLO ZLO VPWR {r_pull_ohm}

.control
tran 0.1p ${t_stop_ps}p 0 ${t_max_step_ps}p
wrdata ${out} v(te_b) v(zhi) v(zlo)
.endc
.end
