/* small library for the reader */
library ("tc") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("tc_buf_1") {
        area : 3.75
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.005");
                    values("0.100, 0.200", \
                        "0.300, 0.500");
                }
            }
        }
    }
}
