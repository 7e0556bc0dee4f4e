* A ramp from VIN through RSOURCE into a ladder of ${sections} sections (${topology}), its far end open.
.param r_source_ohm=${r_source_ohm} r_ohm_per_mm=${r_ohm_per_mm} l_nh_per_mm=${l_nh_per_mm} c_ff_per_mm=${c_ff_per_mm}
+ length_mm=1 sections=${sections} t_step_ps=20 ramp_ps=10
.param r_section={r_ohm_per_mm*length_mm/sections} l_section={l_nh_per_mm*1e-9*length_mm/sections}
+ c_section={c_ff_per_mm*1e-15*length_mm/sections}
VIN IN 0 PWL(0 0 {t_step_ps*1e-12} 0 {(t_step_ps+ramp_ps)*1e-12} 1.8)
RSOURCE IN NEAR {r_source_ohm}
${ladder}
.end
