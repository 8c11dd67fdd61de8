// ---------------------------------------------------------------------------
// timing_library.h
// Liberty library of the ring cells' own timing tables
// ---------------------------------------------------------------------------
#pragma once

#include "liberty/reader.h"
#include "liberty/writer.h"

#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace tact {

class TimingLibraryError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Tables in the library's own units: index_1 input transitions (time_unit),
// index_2 loads (capacitive_load_unit), values time_unit
struct TimingArcTables {
    std::string output, related_pin, when, sdf_cond;
    std::string timing_sense = "negative_unate";
    LibertyTable cell_rise, cell_fall, rise_transition, fall_transition;
};

// Pins carry TACT's capacitances and the output pin its function. The arcs
// are written as timing groups inside the pin named by their `output`.
struct TimingCell {
    PatchCell cell;
    std::vector<TimingArcTables> arcs;
};

// Throws TimingLibraryError naming the cell, pin and table of the first
// value that the timing library cannot hold
void check_timing_cell(const TimingCell& cell);

// The header is the patch library's, from write_liberty_header
void write_timing_liberty(std::ostream& out, const PatchHeader& header, const std::vector<TimingCell>& cells);

// Creates the parent folders
void write_timing_liberty(const std::string& path, const PatchHeader& header, const std::vector<TimingCell>& cells);

}  // namespace tact
