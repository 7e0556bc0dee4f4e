* An ideal 1 mA current step into the near end of a lossless T line with its far end open.
.param z0_ohm=50 td_ps=100 i_step_a=1e-3 t_step_ps=20
IDRIVE 0 NEAR PWL(0 0 {t_step_ps*1e-12} 0 {t_step_ps*1e-12+1e-12} {i_step_a})
TLINE NEAR 0 FAR 0 Z0={z0_ohm} TD={td_ps*1e-12}
* 1 Tohm gives the line a DC path to ground, without which the operating point fails gmin and source stepping
RLEAK NEAR 0 1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.2p 1.2n 0 0.2p
wrdata ${out_file} v(near) v(far)
.endc
.end
