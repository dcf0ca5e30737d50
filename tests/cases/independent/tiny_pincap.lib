/* A made-up Liberty for the tests of the independent pin-capacitance measurement, in the form of
   the kit's shipped files (not a library of the kit): the cell of tiny_cell.cdl (a two-input NAND,
   Y = !(A & B)) with the delay and transition tables of both arcs, whose grids the measurement
   reads. The arc B->Y has other loads than A->Y, so that a test sees each pin measured at its own
   arc's grid point; the fall thresholds differ from the rise ones, so that a test sees which edge
   uses which. */
library ("tiny_pincap_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 40.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 60.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__tiny_cell") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0014250000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0017160000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014603500, 0.0042652200, 0.0124574000, 0.0363842000, 0.1062670000, 0.3103740000");
                    values("0.0500000, 0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000", \
                        "0.0600000, 0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000", \
                        "0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000", \
                        "0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000", \
                        "0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000", \
                        "0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000, 0.2200000", \
                        "0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000, 0.2300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014603500, 0.0042652200, 0.0124574000, 0.0363842000, 0.1062670000, 0.3103740000");
                    values("0.0500000, 0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000", \
                        "0.0600000, 0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000", \
                        "0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000", \
                        "0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000", \
                        "0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000", \
                        "0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000, 0.2200000", \
                        "0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000, 0.2300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014603500, 0.0042652200, 0.0124574000, 0.0363842000, 0.1062670000, 0.3103740000");
                    values("0.0500000, 0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000", \
                        "0.0600000, 0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000", \
                        "0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000", \
                        "0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000", \
                        "0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000", \
                        "0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000, 0.2200000", \
                        "0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000, 0.2300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014603500, 0.0042652200, 0.0124574000, 0.0363842000, 0.1062670000, 0.3103740000");
                    values("0.0500000, 0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000", \
                        "0.0600000, 0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000", \
                        "0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000", \
                        "0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000", \
                        "0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000", \
                        "0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000, 0.2200000", \
                        "0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000, 0.2300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1758000000");
                    values("0.0500000, 0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000", \
                        "0.0600000, 0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000", \
                        "0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000", \
                        "0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000", \
                        "0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000", \
                        "0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000, 0.2200000", \
                        "0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000, 0.2300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1758000000");
                    values("0.0500000, 0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000", \
                        "0.0600000, 0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000", \
                        "0.0700000, 0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000", \
                        "0.0800000, 0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000", \
                        "0.0900000, 0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000", \
                        "0.1000000, 0.1200000, 0.1400000, 0.1600000, 0.1800000, 0.2000000, 0.2200000", \
                        "0.1100000, 0.1300000, 0.1500000, 0.1700000, 0.1900000, 0.2100000, 0.2300000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
