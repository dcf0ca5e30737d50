library ("gbw_bad_count") {
    cell ("c") {
        pin ("X") {
            timing () {
                related_pin : "A";
                cell_rise ("t") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.1");
                    values("0.1, 0.2", "0.3");
                }
            }
        }
    }
}
