library ("gbw_truncated") {
    time_unit : "1ns";
    cell ("c") {
        pin ("X") {
            timing () {
                cell_rise ("t") {
                    index_1("0.01, 0.1");
                    values("0.1, 0.2", \
                           "0.3, 0.