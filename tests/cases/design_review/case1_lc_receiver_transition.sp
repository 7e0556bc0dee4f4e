* Second review of the plan, case 1: STA gives the receiver of an LC net the lumped-load transition, not the far end's
*
* sky130_fd_sc_hd__buf_8 (Magic C-only extraction) rising, driving
*   XLINE: an ideal lossless T line (Z0 = z0_ohm, TD = td_ps), far end open but for c_rx_ff;
*   XLUMP: the lumped load STA sees for that net, C = T0/Z0, plus the same c_rx_ff.
* XHOLD measures I_final, the output stage's pull-up current at full gate drive (A = VDD, so the inner node
* is at 0 V) with X held at 0 V (V_sd = VDD), by an op run; the .control block then sets
* Z0 = lambda_p * VDD / (2 I_final) (eq. 31 with S*W = I_final) and runs the transient.
* Template (Python string.Template; a doubled dollar sign stands for one): ${models}, ${options}, ${netlist}, ${out} are paths;
* the named .params take the case's values.
.lib ${models} tt
.include ${options}
.include ${netlist}
.temp 25
.param vdd_v=1.8
.param td_ps=${td_ps} slew_ps=${slew_ps} c_rx_ff=${c_rx_ff} lambda_p=${lambda_p}
.param t_first_ps=${t_first_ps} t_stop_ps=${t_stop_ps} t_max_step_ps=${t_max_step_ps}
* placeholder; set from I_final in .control before the transient
.param z0_ohm=100
.param ramp_s={slew_ps*1e-12/0.6}
.param c_line_f={td_ps*1e-12/z0_ohm}
.csparam vdd_v={vdd_v}
.csparam lambda_p={lambda_p}

VPB VPB 0 {vdd_v}
VNB VNB 0 0
VGND VGND 0 0
VIN A 0 PWL(0 0 {t_first_ps*1e-12} 0 {t_first_ps*1e-12+ramp_s} {vdd_v})

* (a) line: VQLINE measures the current into the line's near end
VPWR_LINE VPWR_LINE 0 {vdd_v}
XLINE A VGND VNB VPB VPWR_LINE NEAR sky130_fd_sc_hd__buf_8
VQLINE NEAR NEARQ 0
TLINE NEARQ 0 FAR 0 Z0={z0_ohm} TD={td_ps*1e-12}
CRX FAR 0 {c_rx_ff*1e-15}

* (b) lumped C = T0/Z0 plus the receiver
VPWR_LUMP VPWR_LUMP 0 {vdd_v}
XLUMP A VGND VNB VPB VPWR_LUMP LUMP sky130_fd_sc_hd__buf_8
CLUMP LUMP 0 {c_line_f}
CRXL LUMP 0 {c_rx_ff*1e-15}

* I_final: A = VDD, X held at 0 V; i(VXHOLD) is the current the cell pushes out of X
VPWR_HOLD VPWR_HOLD 0 {vdd_v}
VAHOLD AHOLD 0 {vdd_v}
XHOLD AHOLD VGND VNB VPB VPWR_HOLD XHOLD sky130_fd_sc_hd__buf_8
VXHOLD XHOLD 0 0

.control
op
let i_final_a = i(vxhold)
let z0_ohm = lambda_p * vdd_v / (2 * i_final_a)
print i_final_a z0_ohm
alterparam z0_ohm = $$&z0_ohm
reset
tran 0.1p ${t_stop_ps}p 0 ${t_max_step_ps}p
wrdata ${out} v(a) v(near) v(far) v(lump) i(vqline) i(vpwr_line) i(vpwr_lump)
.endc
.end
