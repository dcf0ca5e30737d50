library ("gbw_unterminated") {
    time_unit : "1ns";
    cell ("c") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
