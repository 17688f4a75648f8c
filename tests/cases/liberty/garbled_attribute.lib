/* a library whose pin capacitance on line 7 has lost its colon */
library ("garbled") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("ala_inv_1") {
        pin ("A") {
            capacitance 0.002;
            direction : "input";
        }
    }
}
