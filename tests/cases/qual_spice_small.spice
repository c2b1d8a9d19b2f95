* tiny from qual_spice_small.v
.subckt tiny VDD VSS IN_A IN_B CK OUT
Xtie VSS VSS VDD VDD high tie_LO_open sky130_fd_sc_hd__conb_1
X_1_ IN_A IN_B VSS VSS VDD VDD gate_0 sky130_fd_sc_hd__nand2_1
Xflop CK gate_0 high VSS VSS VDD VDD state_1 sky130_fd_sc_hd__dfrtp_1
X_2_ IN_A state_1 VSS VSS VSS VDD VDD OUT sky130_fd_sc_hd__a21oi_1
.ends tiny
