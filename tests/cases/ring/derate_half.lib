library (nokit_derate_half) {
    time_unit : "1ns";
    slew_derate_from_library : 0.5;
    cell (inv) {
    }
}
