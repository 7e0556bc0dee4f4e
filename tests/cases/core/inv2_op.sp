* sky130_fd_sc_hd__inv_2 at ${corner}: static power at A = 0 and A = 1 from a DC sweep of VIN.
.lib ${models} ${section}
.include ${options}
.include ${netlist}
.temp ${temp_c}
X1 ${ports} sky130_fd_sc_hd__inv_2
VPWR VPWR 0 ${vdd_v}
VPB VPB 0 ${vdd_v}
VGND VGND 0 0
VNB VNB 0 0
VIN A 0 0
.control
set numdgt=12
dc VIN 0 ${vdd_v} ${vdd_v}
let static_power_w = -(${vdd_v}*i(VPWR) + ${vdd_v}*i(VPB) + v(A)*i(VIN))
print v(A) static_power_w
.endc
.end
