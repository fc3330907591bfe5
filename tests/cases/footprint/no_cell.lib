/* no cell */
library ("marrow__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
}
