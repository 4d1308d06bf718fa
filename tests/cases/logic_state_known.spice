* logic case expanded to kit standard cells

.subckt logic_case VDD VSS CLKL RESET_N D1 VALID ERR0 ERR1
Xu1 CLKL n5 RESET_N VSS VSS VDD VDD VALID sky130_fd_sc_hd__dfrtp_1
Xu2 D1 VALID VSS VSS VDD VDD n5 sky130_fd_sc_hd__nand2_1
Xu3 CLKL n5 RESET_N VSS VSS VDD VDD count_0 sky130_fd_sc_hd__dfrtp_1
Xu4 CLKL n5 RESET_N VSS VSS VDD VDD count_1 sky130_fd_sc_hd__dfrtp_1
Xu5 CLKL n5 RESET_N VSS VSS VDD VDD ERR0 sky130_fd_sc_hd__dfrtp_1
Xu6 CLKL n5 RESET_N VSS VSS VDD VDD ERR1 sky130_fd_sc_hd__dfrtp_1
.ends logic_case
