/* GuardbandWatch test library for the timed path of L12 (tests/path): gbw_test_or4_2.lib with every
   ocv_sigma value doubled (the planted fault "every sigma written doubled"); the NLDM tables and pin
   capacitances are those of gbw_test_or4_2.lib. Made by the project; no value comes from a kit. */
library (gbw_test_path_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.80;
  default_operating_conditions : gbw_tt;
  operating_conditions (gbw_tt) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.80;
    tree_type : balanced_tree;
  }
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 1.5;
  default_fanout_load : 1.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_inout_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  default_cell_leakage_power : 0.0;
  lu_table_template (gbw_del_3_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010, 0.050, 0.200");
    index_2 ("0.001, 0.010, 0.050");
  }
  cell (gbw_test_or4_2) {
    area : 8.7584;
    pin (A) {
      direction : input;
      capacitance : 0.00150;
      rise_capacitance : 0.00148;
      fall_capacitance : 0.00152;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00155;
      rise_capacitance : 0.00153;
      fall_capacitance : 0.00157;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00160;
      rise_capacitance : 0.00158;
      fall_capacitance : 0.00162;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00165;
      rise_capacitance : 0.00163;
      fall_capacitance : 0.00167;
    }
    pin (X) {
      direction : output;
      function : "(A) | (B) | (C) | (D)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.101, 0.132, 0.251", \
                  "0.113, 0.146, 0.268", \
                  "0.152, 0.189, 0.317");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.401, 0.424, 0.497", \
                  "0.419, 0.443, 0.518", \
                  "0.474, 0.501, 0.583");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.021, 0.058, 0.231", \
                  "0.025, 0.061, 0.236", \
                  "0.037, 0.072, 0.247");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.061, 0.077, 0.151", \
                  "0.064, 0.081, 0.156", \
                  "0.076, 0.093, 0.169");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00620, 0.00810, 0.01440", \
                  "0.00704, 0.00894, 0.01542", \
                  "0.00936, 0.01138, 0.01806");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.01624, 0.01748, 0.02162", \
                  "0.01722, 0.01854, 0.02278", \
                  "0.02004, 0.02152, 0.02596");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00082, 0.00186, 0.00636", \
                  "0.00096, 0.00202, 0.00658", \
                  "0.00132, 0.00244, 0.00702");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00124, 0.00162, 0.00346", \
                  "0.00138, 0.00178, 0.00364", \
                  "0.00174, 0.00216, 0.00408");
        }
      }
    }
  }
}
