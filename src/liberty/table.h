// ---------------------------------------------------------------------------
// table.h
// Liberty table lookup and the driver's timing group
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "liberty/reader.h"
#include "measure/edge.h"

namespace tact {

struct Interpolated {
    double value        = 0;
    bool   extrapolated = false;
};

// Bilinear in (transition, load), in the table's own units. Outside the index
// range the nearest interval is extended linearly and the result is flagged.
// An axis with a single point is constant, and a query off that point is
// flagged too. Empty or non-increasing indices, a shape that differs from the
// indices, and a value that is not finite are errors.
Interpolated interpolate(const LibertyTable& table, double transition, double load);

// Seconds per unit of a Liberty time_unit ("1ns" gives 1e-9)
double time_unit_seconds(const std::string& time_unit);

// Liberty transition of a rail-to-rail linear ramp, in seconds. slew_derate is
// the header's slew_derate_from_library (Liberty default 1).
double ramp_transition(double ramp_seconds, const Thresholds& thresholds, Edge driver_input_edge,
                       double slew_derate = 1.0);

// The one timing group of driver_output related to driver_input
const LibertyTiming& driver_timing(const LibertyLibrary& library, const std::string& driver_cell,
                                   const std::string& driver_output, const std::string& driver_input);

// Throws unless value is finite and above zero
void require_positive(double value, const char* name);

}  // namespace tact
