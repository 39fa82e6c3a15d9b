/* test library for tests/test_report.py: the plain netlist's side of a plain against
   extracted comparison; the values are arbitrary, the grids differ from the other side's */
library (report_ext_plain) {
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
        cell_rise (del_1_3_2) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", \
                  "0.3, 0.4", \
                  "0.9, 0.95");
        }
        cell_fall (del_1_3_2) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.2, 0.2", \
                  "0.4, 0.4", \
                  "5, 5");
        }
        rise_transition (del_1_3_2) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.05", \
                  "0.1, 0.1", \
                  "5, 5");
        }
        fall_transition (del_1_3_2) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.04, 0.04", \
                  "0.08, 0.08", \
                  "5, 5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (del_1_3_2) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("3, 3", \
                  "3, 3", \
                  "3, 3");
        }
        cell_fall (del_1_3_2) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("3, 3", \
                  "3, 3", \
                  "3, 3");
        }
        rise_transition (del_1_3_2) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("3, 3", \
                  "3, 3", \
                  "3, 3");
        }
        fall_transition (del_1_3_2) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("3, 3", \
                  "3, 3", \
                  "3, 3");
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
        fall_transition (del_1_1_1) {
          index_1 ("0.01");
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
        fall_transition (del_1_1_1) {
          index_1 ("0.01");
          index_2 ("0.001");
          values ("0.1");
        }
      }
    }
  }
}
