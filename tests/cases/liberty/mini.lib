/* GuardbandWatch test case: a small Liberty library for the parser and reader tests.
   It exercises define, complex attributes, continuation lines and comments. */
library ("gbw_mini") {
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    input_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.75;
    nom_voltage : 1.8000000000;
    voltage_map("VPWR", 1.8) ;
    fanout_length( 1, 23.2746) \
        ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("gbw_mini_or2") {
        area : 6.2560000000;
        cell_footprint : "or2";
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("B") {
            direction : "input";
            capacitance : 1.5e-3;
        }
        pin ("X") {
            direction : "output";
            function : "(A) | \
(B)";
            max_capacitance : 0.3;
            timing () {
                /* side inputs: B=0 */
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.0005, 0.01, \
0.3");
                    values("0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6", \
                           "0.7, 0.8, -0.9");
                }
                ocv_sigma_cell_rise ("del_1_3_3") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.0005, 0.01, 0.3");
                    values("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.009");
                }
                rise_transition ("del_1_3_3") {
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                fall_transition ("scalar") {
                    values("0");
                }
            }
        }
    }
}
