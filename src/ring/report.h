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

    double table_gap() const { return table_delay - ramp_delay; }
    double waveform_gap() const { return ring_delay - waveform_delay; }
};

struct RingRow {
    std::string kit, library, corner, ring, cell;
    int stages = 0;
    bool candidate = false;   // way 3 from the candidate library of a corner left out

    double way1 = 0, way2 = 0, way3 = 0;   // periods, seconds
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
    double capacitance = 0;
    double table       = 0;
    double waveform    = 0;
    double residue     = 0;
    std::optional<double> extraction;   // way 1 less the schematic run
    std::optional<double> model_set;    // way 1 less the discrete-bin run
};

Attribution attribute(const RingRow& row);

void to_json(nlohmann::json& out, const RingRow& row);
void from_json(const nlohmann::json& in, RingRow& row);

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

}  // namespace tact
