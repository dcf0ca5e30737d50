/* GuardbandWatch test library: one made-up 2-to-1 multiplexer on a 3x3 grid whose select pin
   has two timing groups to X (positive_unate and negative_unate, as hd mux2_1), each with its own values.
   Made by the project for the OpenSTA sign-off tests (each group's values from a formula of its own); no value comes from a kit. */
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
  cell (gbw_test_mux2) {
    area : 11.2608;
    pin (A0) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0034;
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
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.11000, 0.17000, 0.23000", \
                  "0.15400, 0.21400, 0.27400", \
                  "0.19800, 0.25800, 0.31800");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.15000, 0.19500, 0.24000", \
                  "0.21000, 0.25500, 0.30000", \
                  "0.27000, 0.31500, 0.36000");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.03000, 0.12000, 0.21000", \
                  "0.04200, 0.13200, 0.22200", \
                  "0.05400, 0.14400, 0.23400");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.02500, 0.07500, 0.12500", \
                  "0.03500, 0.08500, 0.13500", \
                  "0.04500, 0.09500, 0.14500");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00310, 0.00480, 0.00650", \
                  "0.00434, 0.00604, 0.00774", \
                  "0.00558, 0.00728, 0.00898");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00420, 0.00550, 0.00680", \
                  "0.00588, 0.00718, 0.00848", \
                  "0.00756, 0.00886, 0.01016");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00041, 0.00151, 0.00261", \
                  "0.00057, 0.00167, 0.00277", \
                  "0.00074, 0.00184, 0.00294");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00052, 0.00122, 0.00192", \
                  "0.00073, 0.00143, 0.00213", \
                  "0.00094, 0.00164, 0.00234");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.13100, 0.19100, 0.25100", \
                  "0.18340, 0.24340, 0.30340", \
                  "0.23580, 0.29580, 0.35580");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.16700, 0.21200, 0.25700", \
                  "0.23380, 0.27880, 0.32380", \
                  "0.30060, 0.34560, 0.39060");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.03400, 0.12400, 0.21400", \
                  "0.04760, 0.13760, 0.22760", \
                  "0.06120, 0.15120, 0.24120");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.02800, 0.07800, 0.12800", \
                  "0.03920, 0.08920, 0.13920", \
                  "0.05040, 0.10040, 0.15040");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00350, 0.00520, 0.00690", \
                  "0.00490, 0.00660, 0.00830", \
                  "0.00630, 0.00800, 0.00970");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00450, 0.00580, 0.00710", \
                  "0.00630, 0.00760, 0.00890", \
                  "0.00810, 0.00940, 0.01070");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00048, 0.00158, 0.00268", \
                  "0.00067, 0.00177, 0.00287", \
                  "0.00086, 0.00196, 0.00306");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00057, 0.00127, 0.00197", \
                  "0.00080, 0.00150, 0.00220", \
                  "0.00103, 0.00173, 0.00243");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.15200, 0.21200, 0.27200", \
                  "0.21280, 0.27280, 0.33280", \
                  "0.27360, 0.33360, 0.39360");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.18400, 0.22900, 0.27400", \
                  "0.25760, 0.30260, 0.34760", \
                  "0.33120, 0.37620, 0.42120");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.03800, 0.12800, 0.21800", \
                  "0.05320, 0.14320, 0.23320", \
                  "0.06840, 0.15840, 0.24840");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.03100, 0.08100, 0.13100", \
                  "0.04340, 0.09340, 0.14340", \
                  "0.05580, 0.10580, 0.15580");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00390, 0.00560, 0.00730", \
                  "0.00546, 0.00716, 0.00886", \
                  "0.00702, 0.00872, 0.01042");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00480, 0.00610, 0.00740", \
                  "0.00672, 0.00802, 0.00932", \
                  "0.00864, 0.00994, 0.01124");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00055, 0.00165, 0.00275", \
                  "0.00077, 0.00187, 0.00297", \
                  "0.00099, 0.00209, 0.00319");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00062, 0.00132, 0.00202", \
                  "0.00087, 0.00157, 0.00227", \
                  "0.00112, 0.00182, 0.00252");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.19400, 0.25400, 0.31400", \
                  "0.27160, 0.33160, 0.39160", \
                  "0.34920, 0.40920, 0.46920");
        }
        cell_fall (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.21800, 0.26300, 0.30800", \
                  "0.30520, 0.35020, 0.39520", \
                  "0.39240, 0.43740, 0.48240");
        }
        rise_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.04600, 0.13600, 0.22600", \
                  "0.06440, 0.15440, 0.24440", \
                  "0.08280, 0.17280, 0.26280");
        }
        fall_transition (gbw_del_3_3) {
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.03700, 0.08700, 0.13700", \
                  "0.05180, 0.10180, 0.15180", \
                  "0.06660, 0.11660, 0.16660");
        }
        ocv_sigma_cell_rise (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00470, 0.00640, 0.00810", \
                  "0.00658, 0.00828, 0.00998", \
                  "0.00846, 0.01016, 0.01186");
        }
        ocv_sigma_cell_fall (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00540, 0.00670, 0.00800", \
                  "0.00756, 0.00886, 0.01016", \
                  "0.00972, 0.01102, 0.01232");
        }
        ocv_sigma_rise_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00069, 0.00179, 0.00289", \
                  "0.00097, 0.00207, 0.00317", \
                  "0.00124, 0.00234, 0.00344");
        }
        ocv_sigma_fall_transition (gbw_del_3_3) {
          sigma_type : early_and_late;
          index_1 ("0.010, 0.050, 0.200");
          index_2 ("0.001, 0.010, 0.050");
          values ("0.00072, 0.00142, 0.00212", \
                  "0.00101, 0.00171, 0.00241", \
                  "0.00130, 0.00200, 0.00270");
        }
      }
    }
  }
}
