/* GuardbandWatch test library: one made-up OR2 cell on a 3x3 grid, corners all different.
   Variant: ocv_sigma_cell_rise of A>X names a template the library lacks.
   Made by the project for the OpenSTA and Yosys sign-off tests; no value comes from a kit. */
library (gbw_test_lib) {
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
  cell (gbw_test_or2) {
    area : 6.2560;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (X) {
      direction : output;
      function : "(A) | (B)";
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
          values ("0.201, 0.224, 0.297", \
                  "0.219, 0.243, 0.318", \
                  "0.274, 0.301, 0.383");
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
          values ("0.031, 0.047, 0.121", \
                  "0.034, 0.051, 0.126", \
                  "0.046, 0.063, 0.139");
        }
        ocv_sigma_cell_rise (gbw_no_such_template) {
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
          values ("0.00512, 0.00574, 0.00781", \
                  "0.00561, 0.00627, 0.00839", \
                  "0.00702, 0.00776, 0.00998");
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
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.111, 0.142, 0.261", \
                  "0.123, 0.156, 0.278", \
                  "0.162, 0.199, 0.327");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.211, 0.234, 0.307", \
                  "0.229, 0.253, 0.328", \
                  "0.284, 0.311, 0.393");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.022, 0.059, 0.232", \
                  "0.026, 0.062, 0.237", \
                  "0.038, 0.073, 0.248");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.032, 0.048, 0.122", \
                  "0.035, 0.052, 0.127", \
                  "0.047, 0.064, 0.140");
        }
      }
    }
  }
}
