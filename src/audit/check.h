// ---------------------------------------------------------------------------
// check.h
// Independent check of written pin capacitance
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "measure/edge.h"

namespace tact {

struct CheckPoint {
    std::string kit, corner, cell, pin, state;
    Edge edge = Edge::Rise;
    double written = 0;         // farads, read back from the written Liberty
    double driver_delay = 0;    // seconds, from the harness rerun
    double reference = 0;       // farads, linear capacitor with the same driver delay
    double reference_delay = 0; // seconds
    int runs = 0;
    bool agrees = false;
    double c_slew = 0;          // farads, the record's C_slew in the written state, reported only

    double difference() const { return written - reference; }
    double slew_difference() const { return c_slew - reference; }
};

void to_json(nlohmann::json& out, const CheckPoint& point);
void from_json(const nlohmann::json& in, CheckPoint& point);

// agreement within 5 % of the reference capacitor or 0.1 fF
bool check_agrees(double written, double reference);

struct CheckSummary {
    size_t points = 0;
    size_t outside = 0;
    double worst_pct = 0;   // largest |difference| / reference, in percent
};

CheckSummary summarize_check(const std::vector<CheckPoint>& points);

// C_slew against the same reference capacitor, reported and not judged.
// The worst is the largest |difference| / reference, the first of equals.
struct SlewCheckSummary {
    size_t points = 0;
    size_t outside = 0;
    std::string cell, pin;      // worst pin edge
    Edge edge = Edge::Rise;
    double worst_pct = 0;       // signed, C_slew less the reference
    double c_slew = 0, reference = 0;
};

SlewCheckSummary summarize_slew_check(const std::vector<CheckPoint>& points);
void write_slew_summary(std::ostream& out, const SlewCheckSummary& summary);

// The summary as written by write_slew_summary, from a check report; a
// missing or garbled line is an error that names the file and line
SlewCheckSummary read_slew_summary(const std::string& text, const std::string& path);

// A cell that misses stays out of the delivered library only while its
// pending row lists it, and a listed cell that passes is an error too.
enum class CellVerdict { Written, LeftOut, UnlistedMiss, ListedPass };
CellVerdict judge_cell(const std::vector<CheckPoint>& points_of_cell, bool listed);
void write_check_text(std::ostream& out, const std::vector<CheckPoint>& points);

}  // namespace tact
