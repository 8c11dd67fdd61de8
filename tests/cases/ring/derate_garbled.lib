library (nokit_derate_garbled) {
    time_unit : "1ns";
    slew_derate_from_library : one;
    cell (inv) {
    }
}
