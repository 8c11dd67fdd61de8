// ---------------------------------------------------------------------------
// skew.h
// Simultaneous switching sweep of the two-input gates
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "engine/harness.h"
#include "engine/kit.h"
#include "liberty/reader.h"

namespace tact {

// ---------------------------------------------------------------------------
// Grid
// ---------------------------------------------------------------------------
struct SkewGrid {
    int    steps     = 0;   // odd, zero skew in the middle
    double span      = 0;   // driver transitions on each side of zero
    double tolerance = 0;   // seconds between the placed and the wanted skew
    int    runs      = 0;   // transients per step at most
};

SkewGrid read_skew_grid(const std::string& template_text, const std::string& path);

// Wanted skews in seconds, from -span to +span transitions
std::vector<double> skew_targets(const SkewGrid& grid, double transition);

// Side driver offset that gives the wanted skew. skew_of runs one transient
// at an offset and returns its skew, and the last call is the accepted run.
// The placed step before, where given, sets the first step of the search and
// closes the bracket when the first run passes the target. A search that is
// still short of the tolerance after grid.runs runs is an error.
struct SkewPlacement {
    double offset = 0;
    double skew   = 0;
    int    runs   = 0;
};
SkewPlacement place_skew(const std::function<double(double)>& skew_of, double target, double first_offset,
                         const SkewGrid& grid, const std::optional<SkewPlacement>& before = {});

// First offset of a step from the steps placed before it, in sweep order.
// With none placed it is the target plus the lead (offset less skew) of the
// single-input runs.
double first_skew_offset(const std::vector<SkewPlacement>& placed, double target, double lead);

// ---------------------------------------------------------------------------
// Sweep of one pin edge
// ---------------------------------------------------------------------------
// Capacitances in farads, times in seconds. The skew is the side input's
// input threshold crossing less the measured pin's.
struct SkewPoint {
    int    step    = 0;
    double target  = 0;
    double skew    = 0;
    double offset  = 0;
    double c_delay = 0;
    double c_slew  = 0;
    int    runs    = 0;
};

// single_* come from the run with the side held at its single-input level
struct SkewSweep {
    std::string kit, corner, cell, pin, side, state;
    Edge   edge           = Edge::Rise;
    double transition     = 0;
    double single_c_delay = 0;
    double single_c_slew  = 0;
    std::vector<SkewPoint> points;
};

void to_json(nlohmann::json& out, const SkewSweep& sweep);
void from_json(const nlohmann::json& in, SkewSweep& sweep);

// The other input of a two-input cell; any other cell is an error
std::string side_input(const LibertyCell& cell, const std::string& pin);

// The one sensitizing state of a pin edge of a two-input cell
PinState single_input_state(const LibertyCell& cell, const std::string& pin, Edge edge,
                            const std::map<std::string, bool>& ties = {});

// Least and greatest C_delay over every step of the grid and the written
// single-input value. A step missing or given twice is an error.
struct SkewRange {
    double least    = 0;
    double greatest = 0;
};
SkewRange delay_range(const SkewSweep& sweep, int steps, double written);

// C_delay at zero skew against the single-input run, in percent
double zero_skew_change_pct(const SkewSweep& sweep, int steps);

// The same change of C_slew, reported beside the judged one
double zero_skew_slew_change_pct(const SkewSweep& sweep, int steps);

// The sweep of the pin edge whose zero-skew change is the kit's figure
bool is_skew_figure(const KitSkew& skew, const SkewSweep& sweep);

// Zero-skew change of the kit's figure pin edge, none where no sweep of it
// is given; a sweep of another kit or corner, or one given twice, is an error
std::optional<double> skew_figure(const std::vector<SkewSweep>& sweeps, const std::string& kit,
                                  const std::string& corner, const KitSkew& skew, int steps);

// Message of a gate that misses, empty where the figure holds or where the
// kit only reports it. A missing figure misses in either case.
std::string judge_skew_gate(const KitSkew& skew, const std::optional<double>& change_pct);

// ---------------------------------------------------------------------------
// Sweep job, one pin edge in one worker
// ---------------------------------------------------------------------------
struct SkewJob {
    HarnessSetup setup;   // the skew deck template
    std::string pin, side;
    Edge edge = Edge::Rise;
    PinState state, side_state;   // single-input states of the pin and of the side
    SkewGrid grid;
    std::string label;

    // cache, left empty to simulate every run
    std::string cache_folder;
    std::string ngspice_version;
    std::vector<std::string> file_digests;
};

// {"sweep", "model_loads", "transients", "cache_hits"}
nlohmann::json sweep_job(const SkewJob& job, const std::string& run_folder);

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------
// One swept pin edge beside its written and shipped values
struct SkewSummary {
    SkewSweep   sweep;
    SkewRange   range;
    double      written = 0;
    double      shipped = 0;
    std::string shipped_attribute;
    double      zero_change_pct = 0;
    double      zero_slew_change_pct = 0;
    bool        figure = false;   // the kit's simultaneous switching figure

    bool flagged() const { return shipped < range.least || shipped > range.greatest; }
};

SkewSummary summarize_sweep(const SkewSweep& sweep, int steps, double written, double shipped,
                            const std::string& shipped_attribute);

void write_skew_text(std::ostream& out, const std::vector<SkewSummary>& summaries);

// The kit's figure in both windows, as write_skew_text prints it; a missing
// or garbled figure is an error that names the file and line
struct SkewFigureText {
    std::string cell, pin;
    Edge   edge      = Edge::Rise;
    double delay_pct = 0;
    double slew_pct  = 0;
};
SkewFigureText read_skew_figure_text(const std::string& text, const std::string& path);
void write_skew_csv(std::ostream& out, const std::vector<SkewSummary>& summaries);

}  // namespace tact
