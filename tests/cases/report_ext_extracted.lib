/* test library for tests/test_report.py: the extracted netlist's side of a plain against
   extracted comparison; the values are arbitrary, the grids differ from the other side's */
library (report_ext_extracted) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (del_1_1_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1");
    index_2 ("1");
  }
  lu_table_template (del_1_3_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  lu_table_template (del_1_3_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (rx_fa) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del_1_3_3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.005, 0.01");
          values ("0.11, 0.5, 0.22", \
                  "0.6, 0.7, 0.8", \
                  "0.33, 0.9, 0.44");
        }
        cell_fall (del_1_3_3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.005, 0.01");
          values ("0.16, 5, 0.16", \
                  "5, 5, 5", \
                  "0.32, 5, 0.32");
        }
        rise_transition (del_1_3_3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.005, 0.01");
          values ("0.06, 5, 0.06", \
                  "5, 5, 5", \
                  "0.12, 5, 0.12");
        }
        fall_transition (del_1_3_3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.005, 0.01");
          values ("0.03, 5, 0.03", \
                  "5, 5, 5", \
                  "0.06, 5, 0.06");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (del_1_3_3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.005, 0.01");
          values ("3, 3, 3", \
                  "3, 3, 3", \
                  "3, 3, 3");
        }
        cell_fall (del_1_3_3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.005, 0.01");
          values ("3, 3, 3", \
                  "3, 3, 3", \
                  "3, 3, 3");
        }
        rise_transition (del_1_3_3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.005, 0.01");
          values ("3, 3, 3", \
                  "3, 3, 3", \
                  "3, 3, 3");
        }
        fall_transition (del_1_3_3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.005, 0.01");
          values ("3, 3, 3", \
                  "3, 3, 3", \
                  "3, 3, 3");
        }
      }
    }
  }
  cell (rx_nogrid) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del_1_1_1) {
          index_1 ("0.02");
          index_2 ("0.001");
          values ("0.1");
        }
        cell_fall (del_1_1_1) {
          index_1 ("0.02");
          index_2 ("0.001");
          values ("0.1");
        }
        rise_transition (del_1_1_1) {
          index_1 ("0.02");
          index_2 ("0.001");
          values ("0.1");
        }
        fall_transition (del_1_1_1) {
          index_1 ("0.02");
          index_2 ("0.001");
          values ("0.1");
        }
      }
    }
  }
  cell (rx_nokind) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del_1_1_1) {
          index_1 ("0.01");
          index_2 ("0.001");
          values ("0.1");
        }
        cell_fall (del_1_1_1) {
          index_1 ("0.01");
          index_2 ("0.001");
          values ("0.1");
        }
        rise_transition (del_1_1_1) {
          index_1 ("0.01");
          index_2 ("0.001");
          values ("0.1");
        }
      }
    }
  }
}
