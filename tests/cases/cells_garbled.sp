* Stand-in for sky130_fd_sc_hd__fa_1 (tests of orsac.cells) that is never closed:
* the .ends is missing before the next .subckt.
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
.subckt sky130_fd_sc_hd__ha_2 A B VGND VNB VPB VPWR COUT SUM
.ends
