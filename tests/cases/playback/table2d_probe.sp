* table2d on a written table: a current output into a 0 V source and a voltage output, one copy a point.
${probes}
.model probe_current table2d (file="${table}" gain=${gain})
.model probe_level table2d (file="${table}")
.control
set numdgt=12
op
print ${vectors}
.endc
.end
