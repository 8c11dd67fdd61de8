// ---------------------------------------------------------------------------
// record.h
// Measurement record of one pin edge in one state
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "measure/edge.h"
#include "measure/state.h"
#include "measure/waveform.h"

namespace tact {

// max_deviation is the largest distance from the starting rail and
// end_offset the signed distance of the last point from it, as shares of
// vdd. off_current is the largest current into the output held at either
// rail while its driver should be off, zero where no such check is made.
struct OutputCheck {
    std::string pin;
    OutputRole  role          = OutputRole::Holds;
    bool        crossed       = false;
    double      t_cross       = 0;
    double      max_deviation = 0;
    double      end_offset    = 0;
    double      off_current   = 0;
};

// state is the side-input text ("B=0", "A2=1 B1=0"), empty for a pin
// without side inputs; driver_delay runs from driver input 50 % to driver
// output 50 %
struct Record {
    std::string kit;
    std::string corner;
    std::string cell;
    std::string pin;
    std::string state;
    Edge        edge         = Edge::Rise;
    StateClass  state_class  = StateClass::Sensitizing;
    Windows     windows;
    double      driver_delay = 0;
    std::vector<OutputCheck> outputs;
    bool        verified     = false;
    std::string verify_message;

    // skew run only: the side input, its driver's offset after the measured
    // pin's, and its input threshold crossing
    std::string side_pin;
    double      side_offset   = 0;
    double      side_crossing = 0;

    double skew() const { return side_crossing - windows.t_threshold; }
};

struct RecordError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// "kit K, corner C, cell X, pin P, edge E, state 'S'" for messages
std::string describe(const Record& record);

void check_direction(const Record& record);

// ---------------------------------------------------------------------------
// JSON form
// ---------------------------------------------------------------------------
// from_json throws RecordError naming the first missing or mistyped field.
void to_json(nlohmann::json& document, const Windows& windows);
void from_json(const nlohmann::json& document, Windows& windows);
void to_json(nlohmann::json& document, const OutputCheck& output);
void from_json(const nlohmann::json& document, OutputCheck& output);
void to_json(nlohmann::json& document, const Record& record);
void from_json(const nlohmann::json& document, Record& record);

}  // namespace tact
