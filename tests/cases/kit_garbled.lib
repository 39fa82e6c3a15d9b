/* A made-up header with a missing ';' (the voltage line) for tests of orsac.kit. */
library ("sky130_fd_sc_hd__tt_050C_1v50") {
    time_unit : "1ns";
    operating_conditions ("tt_050C_1v50") {
        voltage : 1.5000000000
        process : 1.0000000000;
        temperature : 50.000000000;
    }
    cell ("sky130_fd_sc_hd__fake_1") {
    }
}
