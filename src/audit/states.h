// ---------------------------------------------------------------------------
// states.h
// Side-input states of a pin from the Liberty function
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"
#include "measure/state.h"

namespace tact {

// Every assignment of the side inputs of an input pin, with each output's
// level and driver state at both pin levels. A three-state output is
// measured as an input, so its states are the assignments of every input
// that turn its driver off; a state with the driver on is left out.
std::vector<PinState> enumerate_states(const LibertyCell& cell, const std::string& pin);

// Inputs and three-state outputs, in Liberty order
std::vector<std::string> measured_pins(const LibertyCell& cell);

}  // namespace tact
