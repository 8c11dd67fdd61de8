// ---------------------------------------------------------------------------
// delay_shift.h
// Fanout-of-one delay shift from the driver's tables
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "liberty/reader.h"
#include "liberty/table.h"
#include "measure/edge.h"

namespace tact {

// ---------------------------------------------------------------------------
// Delay shift
// ---------------------------------------------------------------------------

// Seconds
struct DelayShift {
    double shift          = 0;   // delay_measured - delay_shipped
    double delay_measured = 0;
    double delay_shipped  = 0;
    bool   extrapolated   = false;
};

// A rising pin edge is the driver's rising output and uses cell_rise, a
// falling one cell_fall. The table is the timing group on driver_output whose
// related_pin is driver_input. transition is in seconds, capacitances are in
// farads.
DelayShift delay_shift(const LibertyLibrary& library, const std::string& driver_cell,
                       const std::string& driver_output, const std::string& driver_input, Edge edge,
                       double transition, double c_measured, double c_shipped);

}  // namespace tact
