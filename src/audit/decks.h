// ---------------------------------------------------------------------------
// decks.h
// Plain ngspice batch decks of the audit's plan
// ---------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "audit/audit.h"
#include "engine/harness.h"
#include "engine/worker.h"

namespace tact {

// Names of the results that every plain deck prints
inline const char* const plain_charge      = "q_delay";
inline const char* const plain_slew_charge = "q_slew";
inline const char* const plain_delay       = "driver_delay";

// One measurement written as a standalone deck for `ngspice -b`
struct PlainDeck {
    std::string file;
    std::string cell;
    Measurement measurement;
    std::string text;
};

// Deck of one measurement: the harness circuit, then a control block that
// runs the measurement's script and measures the pin charge from the edge
// start to the input threshold, the pin charge between the slew thresholds
// and the driver delay
std::string plain_deck(const Harness& harness, const Kit& kit, const KitCorner& corner, const std::string& cell,
                       const Thresholds& thresholds, const Measurement& measurement);

// Every measurement of the audit's plan for the selected cells, written
// under out with a list of the decks (decks.txt)
std::vector<PlainDeck> write_plain_decks(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                                         const std::vector<std::string>& only_cells,
                                         const std::filesystem::path& out);

}  // namespace tact
