// ---------------------------------------------------------------------------
// states.h
// Side-input states of a pin from the Liberty function
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "measure/state.h"

namespace tact {

// Every assignment of the side inputs of an input pin, with each output's
// level and driver state at both pin levels. A three-state output is
// measured as an input, so its states are the assignments of every input
// that turn its driver off; a state with the driver on is left out. A side
// named in `ties` is held at its tie level. A flip-flop's states depend on
// the edge and need the form below.
std::vector<PinState> enumerate_states(const LibertyCell& cell, const std::string& pin,
                                       const std::map<std::string, bool>& ties = {});

// States of one pin edge, for every cell. A flip-flop state carries the
// stored state and its sequence: the clock is measured toggling and held,
// a clear or preset pin with either stored state, and a data pin with the
// clock low and high. A pin edge without a state is an error.
std::vector<PinState> enumerate_states(const LibertyCell& cell, const std::string& pin, Edge edge,
                                       const std::map<std::string, bool>& ties = {});

// Inputs and three-state outputs, in Liberty order
std::vector<std::string> measured_pins(const LibertyCell& cell);

}  // namespace tact
