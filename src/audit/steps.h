// ---------------------------------------------------------------------------
// steps.h
// Window step against a run fine throughout
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "audit/audit.h"
#include "audit/pending.h"
#include "measure/record.h"

namespace tact {

// Largest charge difference allowed between the two runs, as a fraction
inline constexpr double step_limit = 0.001;

struct StepPinEdge {
    std::string cell, pin;
    Edge edge = Edge::Rise;
};

// One pin edge compared over every state. worst is the largest relative
// difference of q_delay (window step less fine, over fine), worst_state the
// state that gives it; points are the window points of the two runs summed
// over the states.
struct StepRow {
    std::string cell, pin, state;
    Edge   edge        = Edge::Rise;
    int    states      = 0;
    double worst       = 0;
    double written     = 0;   // difference of the written C_delay
    long   points      = 0;
    long   fine_points = 0;
    bool   miss        = false;
    std::string key;          // pending key of a miss
};

struct StepComparison {
    std::vector<StepRow> rows;
    std::vector<std::string> problems;
};

// pending key of a pin edge whose window step misses the fine run
std::string step_key(const std::string& kit, const std::string& corner, const StepPinEdge& pin_edge);

// Every expected pin edge must have the same verified states in both runs.
// A pin edge past the limit is a miss, which must stand on the pending list,
// and a listed pin edge within it is a problem too, so the row follows each run.
StepComparison compare_steps(const std::string& kit, const std::string& corner,
                             const std::vector<StepPinEdge>& expected, const std::vector<Record>& window,
                             const std::vector<Record>& fine, const std::vector<PendingRow>& pending);

void write_steps_text(std::ostream& out, const StepComparison& comparison);

// Measures every state of the named pins (CELL/PIN, or CELL for every pin)
// at one corner with the window step and fine throughout, without the cache
StepComparison run_step_comparison(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                                   const std::vector<std::string>& pins, int workers,
                                   const std::vector<PendingRow>& pending);

}  // namespace tact
