// ---------------------------------------------------------------------------
// state.h
// Side-input state of a measured pin and its class
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>

#include <nlohmann/json.hpp>

#include "measure/edge.h"

namespace tact {

// Levels of one output with the measured pin low and high. A driver that is
// off (three_state true) leaves the output at high impedance.
struct OutputLevels {
    bool with_pin_low      = false;
    bool with_pin_high     = false;
    bool off_with_pin_low  = false;
    bool off_with_pin_high = false;

    bool level(bool pin_high) const { return pin_high ? with_pin_high : with_pin_low; }
    bool off(bool pin_high) const { return pin_high ? off_with_pin_high : off_with_pin_low; }
};

// What an output does over one pin edge
enum class OutputRole {
    Switches,   // driven before and after, to the other level
    Holds,      // driven before and after, at one level
    Enables,    // off before, driven after
    TurnsOff,   // driven before, off after
    Off,        // off before and after
};

// Class of a state for one pin edge. A sensitizing state switches or
// enables an output, a holding state keeps every output driven at one
// level, a turn-off state turns a driver off, and a driver-off state leaves
// a three-state output off throughout.
enum class StateClass { Sensitizing, Holding, TurnsOff, DriverOff };

// Clocked part of a flip-flop state. A clock pulse stores a known state
// before the edge, with the inputs at the store levels (those that differ
// from the sides); a later clock edge then reads it into the outputs.
struct Sequence {
    std::string clock;
    std::string state_name;                 // the ff's first state name (IQ)
    bool stored = false;                    // state before the measured edge
    std::map<std::string, bool> store;      // input levels while the store pulse is taken
    std::map<std::string, bool> read;       // each output after the read edge
};

struct PinState {
    std::map<std::string, bool> sides;
    std::map<std::string, OutputLevels> outputs;
    std::optional<Sequence> sequence;

    std::string text() const;
};

const char* role_name(OutputRole role);
const char* class_name(StateClass state_class);
StateClass parse_class(const std::string& text);

// Pin level before the edge is low for a rising edge
inline bool high_before(Edge edge) { return edge == Edge::Fall; }

OutputRole output_role(const OutputLevels& levels, Edge edge);
StateClass state_class(const PinState& state, Edge edge);

// Sides, expected output levels and the class, for the cache key
nlohmann::json state_json(const PinState& state, Edge edge);

}  // namespace tact
