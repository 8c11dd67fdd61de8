// ---------------------------------------------------------------------------
// waveform.h
// Crossings and charge windows on sampled waveforms
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "measure/edge.h"

namespace tact {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Values on ngspice's accepted time points, which are strictly increasing
// but not evenly spaced
struct Samples {
    std::vector<double> time;
    std::vector<double> value;
};

// Throws unless there are two or more finite points on increasing time
void check_samples(const Samples& samples, const std::string& name);

double value_at(const Samples& samples, double t);

// Rise means from below the level to at or above it
double crossing(const Samples& samples, double level, Edge edge, double after);

// Trapezoid rule, window edges by linear interpolation of the current
double charge(const Samples& current, double t0, double t1);

// ---------------------------------------------------------------------------
// Integration windows
// ---------------------------------------------------------------------------
// Charges are signed and taken in time order, so a falling edge gives
// negative charge over a negative voltage step.
struct Windows {
    double t_start     = 0;
    double v_start     = 0;
    double t_threshold = 0;
    double v_threshold = 0;
    double t_lower     = 0;
    double t_upper     = 0;
    double q_delay     = 0;
    double q_slew      = 0;
    double c_delay     = 0;
    double c_slew      = 0;
    int    direction   = 0;
    int    points      = 0;   // accepted time points from t_start to the last window edge
};

// current is the sense current into the pin, t_start the start of the
// driver edge; thresholds are percentages of vdd. Windows that hold no
// accepted time point are an error, because the run stepped over the edge.
Windows measure_windows(const Samples& pin, const Samples& current, double t_start,
                        Edge edge, const Thresholds& thresholds, double vdd);

}  // namespace tact
