// ---------------------------------------------------------------------------
// writer.h
// Patch Liberty library writer
// ---------------------------------------------------------------------------
#pragma once

#include "liberty/reader.h"

#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace tact {

class PatchLibraryError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Capacitances in the shipped library's capacitive_load_unit
struct PatchPin {
    std::string name, direction, function, three_state;
    bool clock = false;
    std::optional<double> capacitance, rise_capacitance, fall_capacitance;

    // least and greatest, on pins swept over skew
    std::optional<std::pair<double, double>> rise_capacitance_range, fall_capacitance_range;
};

struct PatchCell {
    std::string name;
    double area = 0;
    std::vector<PatchPin> pins;
    LibertyFlipFlop ff;
};

// Units, thresholds, nom_* and the corner's operating_conditions are copied
// from `shipped`. The corner's group is the one named `corner` or ending in
// "_<corner>", and an empty corner takes default_operating_conditions.
struct PatchHeader {
    std::string library_name, generator_command;
    const LibertyLibrary* shipped = nullptr;
    std::string corner;
};

// Throws PatchLibraryError naming the cell and pin of the first value that
// the patch library cannot hold
void check_patch_cell(const PatchCell& cell);

// Generator comment, library line and the header copied from the shipped
// library, up to default_operating_conditions. The library group is left
// open for the caller's templates and cells.
void write_liberty_header(std::ostream& out, const PatchHeader& header);

// The attribute lines of a pin group, between its braces, as both the patch
// and the timing library write them
void write_pin_attributes(std::ostream& out, const PatchPin& pin);

void write_patch_liberty(std::ostream& out, const PatchHeader& header, const std::vector<PatchCell>& cells);

// Creates the parent folders
void write_patch_liberty(const std::string& path, const PatchHeader& header, const std::vector<PatchCell>& cells);

}  // namespace tact
