* sky130_fd_sc_hd__nand2_4 and sky130_fd_sc_hd__clkinv_8 at ${corner}: inputs and outputs at VDD, each cell on its own VGND source.
.lib ${models} ${section}
.include ${options}
.include ${nand2_netlist}
.include ${clkinv8_netlist}
.temp ${temp_c}
.param vdd=${vdd_v}
XNAND2 in in gnd_nand2 VNB VPB VPWR y_nand2 sky130_fd_sc_hd__nand2_4
XCLKINV8 in gnd_clkinv8 VNB VPB VPWR y_clkinv8 sky130_fd_sc_hd__clkinv_8
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VNB VNB 0 0
VIN in 0 {vdd}
VGND_NAND2 gnd_nand2 0 0
VGND_CLKINV8 gnd_clkinv8 0 0
VY_NAND2 y_nand2 0 {vdd}
VY_CLKINV8 y_clkinv8 0 {vdd}
.op
.end
