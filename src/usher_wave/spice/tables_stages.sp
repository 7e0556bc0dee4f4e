* ${cell} at ${corner}: every stage's transistors alone for the solver's I-V and charge tables, stage k with its gate on gk, its output on outk and rails of its own.
.lib ${models} ${section}
.include ${options}
.temp ${temp_c}
.param vdd=${vdd_v}
${stage_blocks}
.save ${vectors}
.end
