* Port-only stand-in for sky130_fd_sc_hd__fa_1 (tests of orsac.cells): every
* Liberty pin and supply is a port, listed in an order of its own.
.subckt sky130_fd_sc_hd__fa_1 VPWR VPB
+ VNB VGND SUM COUT CIN B A
.ends sky130_fd_sc_hd__fa_1
