/* A made-up library in the shape of a sky130_fd_sc_hd Liberty file, for tests of
   orsac.kit.  Every number here is invented; none is a shipped value. */
library ("sky130_fd_sc_hd__tt_050C_1v50") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 2.0000000000;
    operating_conditions ("tt_050C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 50.000000000;
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.1000000000, 1.0000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0833333333, 0.1666666667", \
            "0.0000000000, 0.8333333333, 1.6666666667");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 50.000000000;
    nom_voltage : 1.5000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;

    cell ("sky130_fd_sc_hd__fake_1") {
        area : 3.5000000000;
        cell_footprint : "sky130_fd_sc_hd__fake";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            max_transition : 2.0000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0200000000;
            max_transition : 1.9000000000;
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("1.0, 2.0", "3.0, 4.0");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("1.0, 2.0", "3.0, 4.0");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
            }
        }
    }
    cell ("sky130_fd_sc_hd__split_1") {
        area : 4.0000000000;
        pin ("A") {
            direction : "input";
            max_transition : 2.0000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 0.0200000000;
            max_transition : 1.9000000000;
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("1.0, 2.0", "3.0, 4.0");
                }
                related_pin : "A";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.1000000000, 1.0000000001");
                    index_2("0.0010000000, 0.0200000000");
                    values("1.0, 2.0", "3.0, 4.0");
                }
                related_pin : "A";
            }
        }
    }
    cell ("sky130_fd_sc_hd__cut_1") {
        area : 4.0000000000;
        pin ("A") {
            direction : "input";
            max_transition : 2.0000000000;

    cell ("sky130_fd_sc_hd__noarea_1") {
        pin ("A") {
            direction : "input";
            max_transition : 2.0000000000;
        }
    }
}
