* Stand-in for sky130_fd_sc_hd__fa_1 (tests of orsac.cells) whose ports carry other names.
.subckt sky130_fd_sc_hd__fa_1 A B CI VSS VNB VPB VDD CO S
.ends
