/* footprint of another library */
library ("marrow__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("ma_spl_mux2_1") {
        area : 17.5168;
        cell_footprint : "nokit__mux2";
        pin ("X") {
            direction : "output";
            function : "S&A1 | !S&A0";
        }
    }
}
