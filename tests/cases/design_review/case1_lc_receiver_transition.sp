* buf_8 at tt rising into a lossless T line with a receiver at its far end, and into the lumped T0/Z0 beside it.
.lib ${models} tt
.include ${options}
.include ${netlist}
.temp 25
.param vdd_v=1.8
.param td_ps=${td_ps} slew_ps=${slew_ps} c_rx_ff=${c_rx_ff} lambda_p=${lambda_p}
.param t_first_ps=${t_first_ps} t_stop_ps=${t_stop_ps} t_max_step_ps=${t_max_step_ps}
.param z0_ohm=100
.param ramp_s={slew_ps*1e-12/0.6}
.param c_line_f={td_ps*1e-12/z0_ohm}
.csparam vdd_v={vdd_v}
.csparam lambda_p={lambda_p}

VPB VPB 0 {vdd_v}
VNB VNB 0 0
VGND VGND 0 0
VIN A 0 PWL(0 0 {t_first_ps*1e-12} 0 {t_first_ps*1e-12+ramp_s} {vdd_v})

VPWR_LINE VPWR_LINE 0 {vdd_v}
XLINE A VGND VNB VPB VPWR_LINE NEAR sky130_fd_sc_hd__buf_8
VQLINE NEAR NEARQ 0
TLINE NEARQ 0 FAR 0 Z0={z0_ohm} TD={td_ps*1e-12}
CRX FAR 0 {c_rx_ff*1e-15}

VPWR_LUMP VPWR_LUMP 0 {vdd_v}
XLUMP A VGND VNB VPB VPWR_LUMP LUMP sky130_fd_sc_hd__buf_8
CLUMP LUMP 0 {c_line_f}
CRXL LUMP 0 {c_rx_ff*1e-15}

* XHOLD gives I_final into X held at 0 V with A at VDD, and .control sets z0_ohm from it before the transient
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
