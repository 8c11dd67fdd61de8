// ---------------------------------------------------------------------------
// choice.h
// Written capacitance and Miller part of a pin edge
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "measure/edge.h"
#include "measure/record.h"

namespace tact {

// A holding state whose held output failed its check, with the peak bump
// of that output as a share of vdd
struct HoldingMiss {
    std::string state;
    std::string output;
    double      bump = 0;
    std::string message;
};

// state, c_delay and c_slew belong to the state that gives the written value.
// from_sensitizing is false for an edge that switches no output in any
// state. The Miller parts are then not defined, nor where no holding state
// exists or a holding state failed its check; miller_note gives the reason.
// note describes the written state's outputs where they are not plainly
// switched (a driver turned off, and the offset past its rail).
struct PinEdgeValue {
    std::string kit;
    std::string corner;
    std::string cell;
    std::string pin;
    std::string state;
    Edge        edge             = Edge::Rise;
    double      c_delay          = 0;
    double      c_slew           = 0;
    std::optional<double> miller_delay;
    std::optional<double> miller_slew;
    bool        from_sensitizing = true;
    std::string miller_note;
    std::vector<HoldingMiss> holding_misses;
    std::string note;
};

struct ChoiceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// records holds every state of one pin edge. A failed sensitizing,
// turn-off or driver-off state is an error, because it may be the state
// that sets the value; a failed holding state only voids the Miller part.
PinEdgeValue choose_value(const std::vector<Record>& records);

// Mean of the written rise and fall values, given in either order
double pin_capacitance(const PinEdgeValue& rise, const PinEdgeValue& fall);

}  // namespace tact
