* Stand-in for sky130_fd_sc_hd__fa_1 (tests of orsac.cells) that lacks the CIN port.
.subckt sky130_fd_sc_hd__fa_1 A B VGND VNB VPB VPWR COUT SUM
.ends
