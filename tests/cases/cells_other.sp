* A netlist without sky130_fd_sc_hd__fa_1 (tests of orsac.cells).
.subckt sky130_fd_sc_hd__ha_2 A B VGND VNB VPB VPWR COUT SUM
.ends
