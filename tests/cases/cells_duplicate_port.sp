* Stand-in for sky130_fd_sc_hd__fa_1 (tests of orsac.cells) listing port A twice.
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM A
.ends
