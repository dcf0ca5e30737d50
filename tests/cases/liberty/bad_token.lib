library ("gbw_bad_token") {
    time_unit : "1ns";
    cell ("c") {
        area : 1.0 @ ;
    }
}
