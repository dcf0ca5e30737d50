/* GuardbandWatch L11 test library: the correct library (pF) */
/* made by make_cases.py (tests/cases/pincap); made-up numbers */
library ("gbw_l11_test") {
    capacitive_load_unit(1.0000000000, "pf");
    time_unit : "1ns";
    voltage_unit : "1V";
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__or4_2") {
        area : 8.7584;
        pin ("A") {
            capacitance : 0.001429275;
            direction : "input";
            fall_capacitance : 0.00135405;
            rise_capacitance : 0.0015045;
        }
        pin ("B") {
            capacitance : 0.001669995;
            direction : "input";
            fall_capacitance : 0.00161483;
            rise_capacitance : 0.00172516;
        }
        pin ("C") {
            capacitance : 0.001609815;
            direction : "input";
            fall_capacitance : 0.00156468;
            rise_capacitance : 0.00165495;
        }
        pin ("D") {
            capacitance : 0.00153459;
            direction : "input";
            fall_capacitance : 0.00148444;
            rise_capacitance : 0.00158474;
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (B) | (C) | (D)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.05325, 0.056611225, 0.06642827, 0.0951009, 0.1788447, 0.4234345, 1.137809", \
                        "0.05520759, 0.058568815, 0.06838586, 0.09705849, 0.18080229, 0.42539209, 1.13976659", \
                        "0.059719935, 0.06308116, 0.072898205, 0.101570835, 0.185314635, 0.429904435, 1.144278935", \
                        "0.0701211, 0.073482325, 0.08329937, 0.111972, 0.1957158, 0.4403056, 1.1546801", \
                        "0.09409665, 0.097457875, 0.10727492, 0.13594755, 0.21969135, 0.46428115, 1.17865565", \
                        "0.14936145, 0.152722675, 0.16253972, 0.19121235, 0.27495615, 0.51954595, 1.23392045", \
                        "0.27675, 0.280111225, 0.28992827, 0.3186009, 0.4023447, 0.6469345, 1.361309");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.05325, 0.056611225, 0.06642827, 0.0951009, 0.1788447, 0.4234345, 1.137809", \
                        "0.05520759, 0.058568815, 0.06838586, 0.09705849, 0.18080229, 0.42539209, 1.13976659", \
                        "0.059719935, 0.06308116, 0.072898205, 0.101570835, 0.185314635, 0.429904435, 1.144278935", \
                        "0.0701211, 0.073482325, 0.08329937, 0.111972, 0.1957158, 0.4403056, 1.1546801", \
                        "0.09409665, 0.097457875, 0.10727492, 0.13594755, 0.21969135, 0.46428115, 1.17865565", \
                        "0.14936145, 0.152722675, 0.16253972, 0.19121235, 0.27495615, 0.51954595, 1.23392045", \
                        "0.27675, 0.280111225, 0.28992827, 0.3186009, 0.4023447, 0.6469345, 1.361309");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.05325, 0.056611225, 0.06642827, 0.0951009, 0.1788447, 0.4234345, 1.137809", \
                        "0.05520759, 0.058568815, 0.06838586, 0.09705849, 0.18080229, 0.42539209, 1.13976659", \
                        "0.059719935, 0.06308116, 0.072898205, 0.101570835, 0.185314635, 0.429904435, 1.144278935", \
                        "0.0701211, 0.073482325, 0.08329937, 0.111972, 0.1957158, 0.4403056, 1.1546801", \
                        "0.09409665, 0.097457875, 0.10727492, 0.13594755, 0.21969135, 0.46428115, 1.17865565", \
                        "0.14936145, 0.152722675, 0.16253972, 0.19121235, 0.27495615, 0.51954595, 1.23392045", \
                        "0.27675, 0.280111225, 0.28992827, 0.3186009, 0.4023447, 0.6469345, 1.361309");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.05325, 0.056611225, 0.06642827, 0.0951009, 0.1788447, 0.4234345, 1.137809", \
                        "0.05520759, 0.058568815, 0.06838586, 0.09705849, 0.18080229, 0.42539209, 1.13976659", \
                        "0.059719935, 0.06308116, 0.072898205, 0.101570835, 0.185314635, 0.429904435, 1.144278935", \
                        "0.0701211, 0.073482325, 0.08329937, 0.111972, 0.1957158, 0.4403056, 1.1546801", \
                        "0.09409665, 0.097457875, 0.10727492, 0.13594755, 0.21969135, 0.46428115, 1.17865565", \
                        "0.14936145, 0.152722675, 0.16253972, 0.19121235, 0.27495615, 0.51954595, 1.23392045", \
                        "0.27675, 0.280111225, 0.28992827, 0.3186009, 0.4023447, 0.6469345, 1.361309");
                }
            }
        }
    }
}
