/* GuardbandWatch test library for the read-port path of L12 (tests/path): made-up cells named as
   test cases with the pins and functions of hd inv_8, nor4_2, mux2_1 and xor2_1, on a 3x3 grid,
   every table a plane in slew and load (tests/path/cases/make_read_port_lib.py writes this file;
   tests/path/test_read_port.cpp holds the same planes). Made by the project for the parser and
   gate tests; no value comes from a kit. */
library (gbw_test_read_port_lib) {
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
    index_1 ("0.010000, 0.100000, 0.500000");
    index_2 ("0.001000, 0.010000, 0.050000");
  }
  cell (gbw_test_inv_8) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.008750;
      rise_capacitance : 0.009000;
      fall_capacitance : 0.008500;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.013500, 0.031500, 0.111500", \
                  "0.027000, 0.045000, 0.125000", \
                  "0.087000, 0.105000, 0.185000");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.010700, 0.024200, 0.084200", \
                  "0.021500, 0.035000, 0.095000", \
                  "0.069500, 0.083000, 0.143000");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.013000, 0.049000, 0.209000", \
                  "0.022000, 0.058000, 0.218000", \
                  "0.062000, 0.098000, 0.258000");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.009800, 0.036800, 0.156800", \
                  "0.017000, 0.044000, 0.164000", \
                  "0.049000, 0.076000, 0.196000");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.000620, 0.000800, 0.001600", \
                  "0.001520, 0.001700, 0.002500", \
                  "0.005520, 0.005700, 0.006500");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.000495, 0.000630, 0.001230", \
                  "0.001215, 0.001350, 0.001950", \
                  "0.004415, 0.004550, 0.005150");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.000250, 0.000340, 0.000740", \
                  "0.000610, 0.000700, 0.001100", \
                  "0.002210, 0.002300, 0.002700");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.000238, 0.000310, 0.000630", \
                  "0.000508, 0.000580, 0.000900", \
                  "0.001708, 0.001780, 0.002100");
        }
      }
    }
  }
  cell (gbw_test_nor4_2) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.004350;
      rise_capacitance : 0.004500;
      fall_capacitance : 0.004200;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004450;
      rise_capacitance : 0.004600;
      fall_capacitance : 0.004300;
    }
    pin (C) {
      direction : input;
      capacitance : 0.004550;
      rise_capacitance : 0.004700;
      fall_capacitance : 0.004400;
    }
    pin (D) {
      direction : input;
      capacitance : 0.004650;
      rise_capacitance : 0.004800;
      fall_capacitance : 0.004500;
    }
    pin (Y) {
      direction : output;
      function : "(!A&!B&!C&!D)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.065000, 0.173000, 0.653000", \
                  "0.092000, 0.200000, 0.680000", \
                  "0.212000, 0.320000, 0.800000");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.024500, 0.051500, 0.171500", \
                  "0.038000, 0.065000, 0.185000", \
                  "0.098000, 0.125000, 0.245000");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.062000, 0.242000, 1.042000", \
                  "0.080000, 0.260000, 1.060000", \
                  "0.160000, 0.340000, 1.140000");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.021000, 0.066000, 0.266000", \
                  "0.030000, 0.075000, 0.275000", \
                  "0.070000, 0.115000, 0.315000");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.002300, 0.003200, 0.007200", \
                  "0.004100, 0.005000, 0.009000", \
                  "0.012100, 0.013000, 0.017000");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.001150, 0.001600, 0.003600", \
                  "0.002050, 0.002500, 0.004500", \
                  "0.006050, 0.006500, 0.008500");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.001150, 0.001600, 0.003600", \
                  "0.002050, 0.002500, 0.004500", \
                  "0.006050, 0.006500, 0.008500");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.000570, 0.000750, 0.001550", \
                  "0.001020, 0.001200, 0.002000", \
                  "0.003020, 0.003200, 0.004000");
        }
      }
    }
  }
  cell (gbw_test_mux2_1) {
    area : 5.0;
    pin (A0) {
      direction : input;
      capacitance : 0.001550;
      rise_capacitance : 0.001600;
      fall_capacitance : 0.001500;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.001650;
      rise_capacitance : 0.001700;
      fall_capacitance : 0.001600;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002900;
      rise_capacitance : 0.003000;
      fall_capacitance : 0.002800;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.087500, 0.132500, 0.332500", \
                  "0.110000, 0.155000, 0.355000", \
                  "0.210000, 0.255000, 0.455000");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.096000, 0.132000, 0.292000", \
                  "0.114000, 0.150000, 0.310000", \
                  "0.194000, 0.230000, 0.390000");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.041500, 0.131500, 0.531500", \
                  "0.055000, 0.145000, 0.545000", \
                  "0.115000, 0.205000, 0.605000");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.032000, 0.086000, 0.326000", \
                  "0.041000, 0.095000, 0.335000", \
                  "0.081000, 0.135000, 0.375000");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.003140, 0.003500, 0.005100", \
                  "0.004040, 0.004400, 0.006000", \
                  "0.008040, 0.008400, 0.010000");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.003650, 0.003920, 0.005120", \
                  "0.004730, 0.005000, 0.006200", \
                  "0.009530, 0.009800, 0.011000");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.001070, 0.001250, 0.002050", \
                  "0.001520, 0.001700, 0.002500", \
                  "0.003520, 0.003700, 0.004500");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.001055, 0.001190, 0.001790", \
                  "0.001415, 0.001550, 0.002150", \
                  "0.003015, 0.003150, 0.003750");
        }
      }
    }
  }
  cell (gbw_test_xor2_1) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.004250;
      rise_capacitance : 0.004400;
      fall_capacitance : 0.004100;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004350;
      rise_capacitance : 0.004500;
      fall_capacitance : 0.004200;
    }
    pin (X) {
      direction : output;
      function : "(A&!B) | (!A&B)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.072000, 0.153000, 0.513000", \
                  "0.099000, 0.180000, 0.540000", \
                  "0.219000, 0.300000, 0.660000");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.058500, 0.112500, 0.352500", \
                  "0.081000, 0.135000, 0.375000", \
                  "0.181000, 0.235000, 0.475000");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.060000, 0.222000, 0.942000", \
                  "0.078000, 0.240000, 0.960000", \
                  "0.158000, 0.320000, 1.040000");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.040500, 0.121500, 0.481500", \
                  "0.054000, 0.135000, 0.495000", \
                  "0.114000, 0.195000, 0.555000");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.004230, 0.004950, 0.008150", \
                  "0.005580, 0.006300, 0.009500", \
                  "0.011580, 0.012300, 0.015500");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.003180, 0.003720, 0.006120", \
                  "0.004260, 0.004800, 0.007200", \
                  "0.009060, 0.009600, 0.012000");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.001620, 0.001980, 0.003580", \
                  "0.002340, 0.002700, 0.004300", \
                  "0.005540, 0.005900, 0.007500");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.001290, 0.001560, 0.002760", \
                  "0.001830, 0.002100, 0.003300", \
                  "0.004230, 0.004500, 0.005700");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.612000, 0.693000, 1.053000", \
                  "0.639000, 0.720000, 1.080000", \
                  "0.759000, 0.840000, 1.200000");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.508500, 0.562500, 0.802500", \
                  "0.531000, 0.585000, 0.825000", \
                  "0.631000, 0.685000, 0.925000");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.060000, 0.222000, 0.942000", \
                  "0.078000, 0.240000, 0.960000", \
                  "0.158000, 0.320000, 1.040000");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.040500, 0.121500, 0.481500", \
                  "0.054000, 0.135000, 0.495000", \
                  "0.114000, 0.195000, 0.555000");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.040230, 0.040950, 0.044150", \
                  "0.041580, 0.042300, 0.045500", \
                  "0.047580, 0.048300, 0.051500");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.030180, 0.030720, 0.033120", \
                  "0.031260, 0.031800, 0.034200", \
                  "0.036060, 0.036600, 0.039000");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.001620, 0.001980, 0.003580", \
                  "0.002340, 0.002700, 0.004300", \
                  "0.005540, 0.005900, 0.007500");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010000, 0.100000, 0.500000");
          index_2 ("0.001000, 0.010000, 0.050000");
          values ("0.001290, 0.001560, 0.002760", \
                  "0.001830, 0.002100, 0.003300", \
                  "0.004230, 0.004500, 0.005700");
        }
      }
    }
  }
}
