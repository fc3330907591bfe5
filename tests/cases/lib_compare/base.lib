library (tc_lib) {
    time_unit : "1ns";
    cell ("tc_buf_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.05");
                    values("@RISE00@, 0.3", \
                        "0.2, @RISE11@");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.05");
                    values("@POWER00@, 0.002", \
                        "0.001, 0.003");
                }
            }
        }
    }
}
