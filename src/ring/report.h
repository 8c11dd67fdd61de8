// ---------------------------------------------------------------------------
// report.h
// Ring correlation rows, attribution and measured frequencies
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "audit/pending.h"

namespace tact {

// ---------------------------------------------------------------------------
// One ring at one corner
// ---------------------------------------------------------------------------
// Gaps of one stage output edge, in seconds. The table gap compares the
// shipped table's delay at the way-3 chain's input transition and net load
// with ngspice driving the cell by a ramp of that transition into that load.
// The waveform gap compares the way-1 ring's stage with the same stage
// driven by a ramp of the ring's own 20 to 80 % input transition.
struct StageGaps {
    double chain_transition = 0;
    double chain_load       = 0;
    double table_delay      = 0;
    double ramp_delay       = 0;
    double ring_transition  = 0;
    double ring_delay       = 0;
    double waveform_delay   = 0;
    std::vector<double> ring_shape;   // the ring's input edge at edge_shares, in slew-threshold times

    double table_gap() const { return table_delay - ramp_delay; }
    double waveform_gap() const { return ring_delay - waveform_delay; }
};

struct RingRow {
    std::string kit, library, corner, ring, cell;
    int stages = 0;
    bool candidate = false;   // way 3 from the candidate library of a corner left out

    double way1 = 0, way2 = 0, way3 = 0;   // periods, seconds
    double way4 = 0;                       // the chain on the ring cells' timing library
    std::string timing;                    // the ring cell in the timing library: written, ring miss, listed or candidate
    std::optional<double> schematic;       // way 1 with the kit's schematic netlist
    std::optional<double> discrete;        // way 1 with the kit's discrete-bin models

    StageGaps rise, fall;   // by the stage's output edge
};

// Parts of the way-3 error, each a share of way 1's period. Every stage
// switches once each way per period, so a gap of one stage edge counts
// stages times. A table slower than ngspice makes OpenSTA slow, and a ring
// stage slower than its ramp-driven copy makes OpenSTA fast.
struct Attribution {
    double way2_error  = 0;
    double way3_error  = 0;
    double way4_error  = 0;
    double capacitance = 0;
    double table       = 0;
    double waveform    = 0;
    double residue     = 0;
    std::optional<double> extraction;   // way 1 less the schematic run
    std::optional<double> model_set;    // way 1 less the discrete-bin run
};

Attribution attribute(const RingRow& row);

// ---------------------------------------------------------------------------
// Ring gate
// ---------------------------------------------------------------------------
// Way 4 must lie within this share of way 1 at every built corner
constexpr double ring_gate_limit = 0.10;

// A ring that misses leaves its cell out of the corner's timing library only
// while signoff/pending lists the cell with a reason naming its ring; a
// listed ring that passes and an unlisted one that misses are errors. At a
// corner that is not built the ring is reported and not judged.
enum class RingVerdict { Written, LeftOut, UnlistedMiss, ListedPass, NotJudged };
RingVerdict judge_ring(double way4_error, bool built, bool listed);

// The gate over the rows of one kit corner: sets each row's timing status
// and returns the cells that the corner's timing library holds, with the
// errors of rings that miss unlisted or pass listed, and notes of those left
// out as listed. A cell listed for another reason, its tables, is left out
// too and marked listed, and so is every cell of a listed corner.
struct RingGate {
    std::vector<std::string> written_cells;
    std::vector<std::string> errors, notes;
};
RingGate apply_ring_gate(std::vector<RingRow>& rows, bool built, const std::vector<PendingRow>& pending);

// signoff/pending key of a ring cell left out of a corner's timing library,
// and the start of the reason that says that its ring left it out
std::string timing_left_out_key(const std::string& kit, const std::string& cell, const std::string& corner);
inline const char* const ring_left_out_reason = "left out by its ring:";

// signoff/pending key of a corner whose timing library is left out, for its
// tables, with every ring still judged
std::string timing_corner_key(const std::string& kit, const std::string& corner);

void to_json(nlohmann::json& out, const RingRow& row);
void from_json(const nlohmann::json& in, RingRow& row);

// ---------------------------------------------------------------------------
// Fanout-of-two path
// ---------------------------------------------------------------------------
// One variant and launch of the path at one corner, times in seconds. The
// error is OpenSTA on the corner's candidate timing library against ngspice.
struct PathRow {
    std::string kit, corner, variant, launch;
    bool   candidate        = false;   // corner left out by its kit median
    double input_transition = 0;       // Liberty transition at the first stage input
    double ngspice          = 0;
    double opensta          = 0;
    double error() const;
};

void to_json(nlohmann::json& out, const PathRow& row);
void from_json(const nlohmann::json& in, PathRow& row);

// ---------------------------------------------------------------------------
// Ring pin range
// ---------------------------------------------------------------------------
// Capacitance range of a ring input pin in the timing library, over the
// driver ramps of the corner's driver table and the written value, farads
struct DriveRow {
    std::string kit, corner, ring, cell, pin, edge;
    bool   candidate = false;   // corner left out by its kit median
    double written = 0, least = 0, greatest = 0;
};

// ---------------------------------------------------------------------------
// Measured frequencies
// ---------------------------------------------------------------------------
// CSV with a '# source:' comment line, the header
// kit,ring,stages,corner,frequency_mhz and one row per ring and corner
struct MeasuredRow {
    std::string kit, ring, corner;
    int stages = 0;
    double frequency_mhz = 0;
    int line = 0;
};

struct MeasuredFile {
    std::string path, source;
    std::vector<MeasuredRow> rows;
};

MeasuredFile read_measured(const std::string& path);

// Each measured row must name a ring and corner of the report with the same
// stage count. An unknown kit, ring or corner is an error naming the line.
void match_measured(const MeasuredFile& measured, const std::vector<RingRow>& rows);

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------
void write_ring_text(std::ostream& out, const std::string& command, const std::vector<RingRow>& rows,
                     const std::optional<MeasuredFile>& measured);
void write_ring_csv(std::ostream& out, const std::vector<RingRow>& rows,
                    const std::optional<MeasuredFile>& measured);

// Sections of the ring report on the ring pins' ranges and the fanout-of-two path
void write_drive_text(std::ostream& out, const std::vector<DriveRow>& rows);
void write_path_text(std::ostream& out, const std::vector<PathRow>& rows);

}  // namespace tact
