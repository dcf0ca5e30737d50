/* GuardbandWatch test library for the Yosys mapping tests: an inverter, a 2-input NAND and a
   4-input OR, made up by the project (every number is invented; no value comes from a kit).
   The tests also derive from it a library whose only 2-input gate is an XOR. */
library (gbw_test_map_lib) {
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
  cell (gbw_test_inv) {
    area : 3.7536;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.052, 0.061, 0.101", \
                  "0.056, 0.065, 0.105", \
                  "0.071, 0.080, 0.120");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.042, 0.051, 0.091", \
                  "0.046, 0.055, 0.095", \
                  "0.061, 0.070, 0.110");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.017, 0.026, 0.066", \
                  "0.021, 0.030, 0.070", \
                  "0.036, 0.045, 0.085");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.012, 0.021, 0.061", \
                  "0.016, 0.025, 0.065", \
                  "0.031, 0.040, 0.080");
        }
      }
    }
  }
  cell (gbw_test_nand2) {
    area : 3.7536;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.083, 0.098, 0.162", \
                  "0.090, 0.104, 0.168", \
                  "0.114, 0.128, 0.192");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.067, 0.082, 0.146", \
                  "0.074, 0.088, 0.152", \
                  "0.098, 0.112, 0.176");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.027, 0.042, 0.106", \
                  "0.034, 0.048, 0.112", \
                  "0.058, 0.072, 0.136");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.019, 0.034, 0.098", \
                  "0.026, 0.040, 0.104", \
                  "0.050, 0.064, 0.128");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.083, 0.098, 0.162", \
                  "0.090, 0.104, 0.168", \
                  "0.114, 0.128, 0.192");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.067, 0.082, 0.146", \
                  "0.074, 0.088, 0.152", \
                  "0.098, 0.112, 0.176");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.027, 0.042, 0.106", \
                  "0.034, 0.048, 0.112", \
                  "0.058, 0.072, 0.136");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.019, 0.034, 0.098", \
                  "0.026, 0.040, 0.104", \
                  "0.050, 0.064, 0.128");
        }
      }
    }
  }
  cell (gbw_test_or4) {
    area : 7.5072;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0020;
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
          values ("0.156, 0.183, 0.303", \
                  "0.168, 0.195, 0.315", \
                  "0.213, 0.240, 0.360");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.126, 0.153, 0.273", \
                  "0.138, 0.165, 0.285", \
                  "0.183, 0.210, 0.330");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.051, 0.078, 0.198", \
                  "0.063, 0.090, 0.210", \
                  "0.108, 0.135, 0.255");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.036, 0.063, 0.183", \
                  "0.048, 0.075, 0.195", \
                  "0.093, 0.120, 0.240");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.156, 0.183, 0.303", \
                  "0.168, 0.195, 0.315", \
                  "0.213, 0.240, 0.360");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.126, 0.153, 0.273", \
                  "0.138, 0.165, 0.285", \
                  "0.183, 0.210, 0.330");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.051, 0.078, 0.198", \
                  "0.063, 0.090, 0.210", \
                  "0.108, 0.135, 0.255");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.036, 0.063, 0.183", \
                  "0.048, 0.075, 0.195", \
                  "0.093, 0.120, 0.240");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.156, 0.183, 0.303", \
                  "0.168, 0.195, 0.315", \
                  "0.213, 0.240, 0.360");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.126, 0.153, 0.273", \
                  "0.138, 0.165, 0.285", \
                  "0.183, 0.210, 0.330");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.051, 0.078, 0.198", \
                  "0.063, 0.090, 0.210", \
                  "0.108, 0.135, 0.255");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.036, 0.063, 0.183", \
                  "0.048, 0.075, 0.195", \
                  "0.093, 0.120, 0.240");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.156, 0.183, 0.303", \
                  "0.168, 0.195, 0.315", \
                  "0.213, 0.240, 0.360");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.126, 0.153, 0.273", \
                  "0.138, 0.165, 0.285", \
                  "0.183, 0.210, 0.330");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.051, 0.078, 0.198", \
                  "0.063, 0.090, 0.210", \
                  "0.108, 0.135, 0.255");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.036, 0.063, 0.183", \
                  "0.048, 0.075, 0.195", \
                  "0.093, 0.120, 0.240");
        }
      }
    }
  }
}
