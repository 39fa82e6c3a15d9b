/* test library for tests/test_ranked.py: arbitrary values, every entry of a table differs */
library (ranked_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template (del_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (rk_ha) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (COUT) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del_3x3) {
          values ("0.2091, 0.2466, 0.4100", \
                  "0.2576, 0.3000, 0.4850", \
                  "0.4630, 0.5270, 0.8080");
        }
        cell_fall (del_3x3) {
          values ("0.1891, 0.2266, 0.3900", \
                  "0.2376, 0.2800, 0.4650", \
                  "0.4430, 0.5070, 0.7880");
        }
        rise_transition (del_3x3) {
          values ("0.0591, 0.0966, 0.2600", \
                  "0.1076, 0.1500, 0.3350", \
                  "0.3130, 0.3770, 0.6580");
        }
        fall_transition (del_3x3) {
          values ("0.0491, 0.0866, 0.2500", \
                  "0.0976, 0.1400, 0.3250", \
                  "0.3030, 0.3670, 0.6480");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (del_3x3) {
          values ("0.2391, 0.2766, 0.4400", \
                  "0.2876, 0.3300, 0.5150", \
                  "0.4930, 0.5570, 0.8380");
        }
        cell_fall (del_3x3) {
          values ("0.1691, 0.2066, 0.3700", \
                  "0.2176, 0.2600, 0.4450", \
                  "0.4230, 0.4870, 0.7680");
        }
        rise_transition (del_3x3) {
          values ("0.0691, 0.1066, 0.2700", \
                  "0.1176, 0.1600, 0.3450", \
                  "0.3230, 0.3870, 0.6680");
        }
        fall_transition (del_3x3) {
          values ("0.0591, 0.0966, 0.2600", \
                  "0.1076, 0.1500, 0.3350", \
                  "0.3130, 0.3770, 0.6580");
        }
      }
    }
    pin (SUM) {
      direction : output;
      function : "(A&!B)|(!A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del_3x3) {
          values ("0.1291, 0.1666, 0.3300", \
                  "0.1776, 0.2200, 0.4050", \
                  "0.3830, 0.4470, 0.7280");
        }
        cell_fall (del_3x3) {
          values ("0.1491, 0.1866, 0.3500", \
                  "0.1976, 0.2400, 0.4250", \
                  "0.4030, 0.4670, 0.7480");
        }
        rise_transition (del_3x3) {
          values ("0.0391, 0.0766, 0.2400", \
                  "0.0876, 0.1300, 0.3150", \
                  "0.2930, 0.3570, 0.6380");
        }
        fall_transition (del_3x3) {
          values ("0.0441, 0.0816, 0.2450", \
                  "0.0926, 0.1350, 0.3200", \
                  "0.2980, 0.3620, 0.6430");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (del_3x3) {
          values ("0.1391, 0.1766, 0.3400", \
                  "0.1876, 0.2300, 0.4150", \
                  "0.3930, 0.4570, 0.7380");
        }
        cell_fall (del_3x3) {
          values ("0.1591, 0.1966, 0.3600", \
                  "0.2076, 0.2500, 0.4350", \
                  "0.4130, 0.4770, 0.7580");
        }
        rise_transition (del_3x3) {
          values ("0.0411, 0.0786, 0.2420", \
                  "0.0896, 0.1320, 0.3170", \
                  "0.2950, 0.3590, 0.6400");
        }
        fall_transition (del_3x3) {
          values ("0.0461, 0.0836, 0.2470", \
                  "0.0946, 0.1370, 0.3220", \
                  "0.3000, 0.3640, 0.6450");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (del_3x3) {
          values ("0.1191, 0.1566, 0.3200", \
                  "0.1676, 0.2100, 0.3950", \
                  "0.3730, 0.4370, 0.7180");
        }
        cell_fall (del_3x3) {
          values ("0.1441, 0.1816, 0.3450", \
                  "0.1926, 0.2350, 0.4200", \
                  "0.3980, 0.4620, 0.7430");
        }
        rise_transition (del_3x3) {
          values ("0.0401, 0.0776, 0.2410", \
                  "0.0886, 0.1310, 0.3160", \
                  "0.2940, 0.3580, 0.6390");
        }
        fall_transition (del_3x3) {
          values ("0.0451, 0.0826, 0.2460", \
                  "0.0936, 0.1360, 0.3210", \
                  "0.2990, 0.3630, 0.6440");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (del_3x3) {
          values ("0.1341, 0.1716, 0.3350", \
                  "0.1826, 0.2250, 0.4100", \
                  "0.3880, 0.4520, 0.7330");
        }
        cell_fall (del_3x3) {
          values ("0.1541, 0.1916, 0.3550", \
                  "0.2026, 0.2450, 0.4300", \
                  "0.4080, 0.4720, 0.7530");
        }
        rise_transition (del_3x3) {
          values ("0.0421, 0.0796, 0.2430", \
                  "0.0906, 0.1330, 0.3180", \
                  "0.2960, 0.3600, 0.6410");
        }
        fall_transition (del_3x3) {
          values ("0.0471, 0.0846, 0.2480", \
                  "0.0956, 0.1380, 0.3230", \
                  "0.3010, 0.3650, 0.6460");
        }
      }
    }
  }
}
