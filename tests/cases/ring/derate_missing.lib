library (nokit_derate_missing) {
    time_unit : "1ns";
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    cell (inv) {
        slew_derate_from_library : 1;
    }
}
