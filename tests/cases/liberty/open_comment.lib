library ("gbw_open_comment") {
    time_unit : "1ns";
    /* a comment that never ends
    voltage_unit : "1V";
}
