// ---------------------------------------------------------------------------
// findings.h
// Pin edge findings against the shipped Liberty
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "audit/match.h"
#include "liberty/reader.h"
#include "measure/choice.h"

namespace tact {

struct Finding {
    std::string kit, corner, cell, pin, state, counterpart;   // counterpart empty where there is none
    std::map<std::string, bool> ties;    // pins that only one cell of the pair has
    Edge edge = Edge::Rise;
    std::string shipped_attribute;       // rise_capacitance, fall_capacitance or capacitance
    double shipped = 0;                  // farads
    double c_delay = 0, c_slew = 0;      // farads
    double error = 0;                    // (C_delay - shipped) / shipped
    std::optional<double> miller_delay;  // farads, not defined where empty
    std::optional<double> miller_slew;
    bool from_sensitizing = true;
    double delay_shift = 0;              // seconds, fanout-of-one through the driver's shipped table
    bool shift_extrapolated = false;
    std::string miller_note;             // why a Miller part is not defined
    std::string note;                    // three-state outputs of the written state

    // C_slew against the shipped value, reported beside the judged error
    double slew_error() const { return (c_slew - shipped) / shipped; }
};

void to_json(nlohmann::json& out, const Finding& finding);
void from_json(const nlohmann::json& in, Finding& finding);

// The attribute that an edge is compared with: the kit description's name
// for the pin, else rise_capacitance or fall_capacitance
std::string edge_attribute(Edge edge, const std::string& named = "");

// A capacitance attribute of a pin, in farads, from the shipped or from a
// written library. A missing attribute is an error, and none is put in its
// place.
double pin_attribute(const LibertyLibrary& library, const std::string& cell, const std::string& pin,
                     const std::string& attribute);
double edge_capacitance(const LibertyLibrary& library, const std::string& cell, const std::string& pin, Edge edge);

Finding make_finding(const PinEdgeValue& value, const LibertyLibrary& shipped, const std::string& counterpart,
                     const std::string& attribute);

struct Medians {
    double overall = 0, rise = 0, fall = 0;   // median absolute error, fraction
    size_t count = 0, rise_count = 0, fall_count = 0;
};

// median absolute error; an empty list is an error
double median_absolute_error(const std::vector<double>& errors);
Medians kit_medians(const std::vector<Finding>& findings);

// The same medians on C_slew, reported and not judged
Medians slew_medians(const std::vector<Finding>& findings);

// One row of the counterpart table
struct CounterpartRow {
    std::string cell, counterpart, ties, match;
};

CounterpartRow counterpart_row(const Counterpart& counterpart, const std::string& other_library);

// medians on C_delay, judged, and slew on C_slew, reported
void write_findings_text(std::ostream& out, const std::vector<Finding>& findings, const Medians& medians,
                         const Medians& slew, const std::vector<CounterpartRow>& counterparts);

// One measured state of a flip-flop pin edge, marked where it gives the
// written value
struct StateRow {
    std::string cell, pin, state;
    Edge edge = Edge::Rise;
    StateClass state_class = StateClass::Holding;
    double c_delay = 0, c_slew = 0;   // farads
    bool written = false;
};

// Every state of the flip-flop pin edges, in the order given
void write_state_table(std::ostream& out, const std::vector<StateRow>& rows);
void write_findings_csv(std::ostream& out, const std::vector<Finding>& findings);

}  // namespace tact
