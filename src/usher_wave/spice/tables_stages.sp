* ${cell} at ${corner}, pin ${pin} switching: every stage's transistors alone for the solver's I-V and charge tables, stage k with its gate on gk, its output on outk and rails of its own, and each other gate held at its level on hj_k.
.lib ${models} ${section}
.include ${options}
.temp ${temp_c}
.param vdd=${vdd_v}
${stage_blocks}
.save ${vectors}
.end
