* A ramp source driving a plain ${c_ff} fF capacitor, a second check of charge_over_swing.
.include ${options}
VRAMP A 0 PWL(0 0 ${t_start_ps}p 0 ${t_end_ps}p ${swing_v})
C1 A 0 ${c_ff}f
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran ${tmax_ps}p ${t_stop_ps}p 0 ${tmax_ps}p
wrdata ${out_file} v(A) i(VRAMP)
.endc
.end
