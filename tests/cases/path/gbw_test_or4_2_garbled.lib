/* GuardbandWatch test library for the timed path of L12 (tests/path): gbw_test_or4_2.lib garbled
   (a cell_fall table's values cut off and its group unclosed), which OpenSTA must refuse. */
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
          values ("0.401, 0.424, 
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
          values ("0.00310, 0.00405, 0.00720", \
                  "0.00352, 0.00447, 0.00771", \
                  "0.00468, 0.00569, 0.00903");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00812, 0.00874, 0.01081", \
                  "0.00861, 0.00927, 0.01139", \
                  "0.01002, 0.01076, 0.01298");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00041, 0.00093, 0.00318", \
                  "0.00048, 0.00101, 0.00329", \
                  "0.00066, 0.00122, 0.00351");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00062, 0.00081, 0.00173", \
                  "0.00069, 0.00089, 0.00182", \
                  "0.00087, 0.00108, 0.00204");
        }
      }
    }
  }
}
