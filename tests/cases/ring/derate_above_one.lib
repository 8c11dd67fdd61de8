library (nokit_derate_above_one) {
    time_unit : "1ns";
    slew_derate_from_library : 1.25;
    cell (inv) {
    }
}
