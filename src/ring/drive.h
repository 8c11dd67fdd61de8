// ---------------------------------------------------------------------------
// drive.h
// Ring pin capacitance over the driver's input transitions
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "engine/kit.h"
#include "liberty/reader.h"
#include "measure/record.h"

namespace tact {

// Rail-to-rail driver ramps, in seconds, of every input transition of the
// driver cell's cell_rise table in the shipped Liberty. A transition is
// taken between the slew thresholds and scaled by the slew derate, and both
// edges must have the same threshold span.
std::vector<double> drive_ramps(const Kit& kit, const LibertyLibrary& shipped, double slew_derate);

// C_delay written for one pin edge at one ramp: the largest over the
// sensitizing states, as the audit chooses it, from that edge's records
double drive_value(const std::vector<Record>& records, const std::string& pin, Edge edge);

// Least and greatest of the written value and the values at every ramp, in
// farads. A value that is not a positive number is an error.
std::pair<double, double> drive_range(double written, const std::vector<double>& values);

}  // namespace tact
