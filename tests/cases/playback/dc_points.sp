* ${cell} at ${corner}: each stage's transistors beside its playback, one copy a bias, for the DC check of the playback.
.lib ${models} ${section}
.include ${options}
.include ${playback}
.temp ${temp_c}
.param vdd=${vdd_v}
${blocks}
.control
${alters}
set numdgt=12
op
print ${vectors}
.endc
.end
