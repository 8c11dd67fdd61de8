// ---------------------------------------------------------------------------
// match.h
// Counterpart of a cell in the other kit
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>

#include "engine/kit.h"
#include "liberty/reader.h"

namespace tact {

class MatchError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Pins that only one cell of a pair has, beyond which a pair is an error
constexpr std::size_t max_tied_pins = 4;

enum class MatchKind { None, Function, ThreeState, FlipFlop };

struct Counterpart {
    std::string cell;
    std::string name;                   // empty where no cell matches
    std::map<std::string, bool> ties;   // levels of the pins that only one of the two cells has
    MatchKind kind = MatchKind::None;
    std::string matched_from;           // counterpart whose own nearest match this cell is
};

// Number after the last '_' of a cell name, if there is one
std::optional<int> drive_of(const std::string& cell_name);

// The levels of the pins that only one cell has which make the two cells
// equal, or nothing where the cells differ whatever the levels. The inputs of
// one cell must include every input of the other. A cell that is not plain
// (a latch, a clock gate, an output without function) matches nothing, and a
// function that does not parse is an error.
std::optional<std::map<std::string, bool>> match_cells(const LibertyCell& cell, const std::string& cell_file,
                                                       const LibertyCell& other, const std::string& other_file);

// Every cell of `other` that matches is ranked by the number of tied pins,
// then by the drive nearest in ratio, then the smaller drive, then the
// shorter name and the name. A cell of `other` whose name ends in no drive
// number ranks after those that do.
Counterpart find_counterpart(const LibertyLibrary& own, const std::string& cell, const LibertyLibrary& other);

// A pair is matched from one side. Where this cell's nearest match is
// another cell than the stated counterpart, the stated one stands if it
// matches with the stated ties, names this cell as its own counterpart in
// `other_kit`, and has this cell as its nearest match (sg13g2_nor2_2 is the
// counterpart of nor2_8, whose nearest sky130 match is nor2_2).
Counterpart pair_counterpart(const LibertyLibrary& own, const KitCell& stated, const LibertyLibrary& other,
                             const Kit& other_kit);

// "same function", "same next_state and clocked_on", or that `other_library`
// has no cell of its function
std::string match_text(const Counterpart& counterpart, const std::string& other_library);

// "RESET_B=1 SCE=0", empty where nothing is tied
std::string ties_text(const std::map<std::string, bool>& ties);

// Empty where the kit description states the counterpart and ties found,
// else the difference, naming the kit file and line
std::string counterpart_problem(const Kit& kit, const KitCell& stated, const Counterpart& found,
                                const std::string& other_library);

}  // namespace tact
