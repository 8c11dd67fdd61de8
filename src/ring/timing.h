// ---------------------------------------------------------------------------
// timing.h
// Timing tables of the ring cells
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "engine/kit.h"
#include "liberty/reader.h"
#include "ring/timing_library.h"
#include "ring/transistor.h"

namespace tact {

// ---------------------------------------------------------------------------
// Arc and grid
// ---------------------------------------------------------------------------
// `when` and `sdf_cond` of the ring's side state, both empty for a ring cell
// without tied pins
std::string ring_when(const KitRing& ring);
std::string ring_sdf_cond(const KitRing& ring);

// The shipped arc from the ring input to the ring output: the one whose
// `when` holds in the ring's side state, else the one without a `when`. No
// such arc, or two, is an error naming the library and cell.
const LibertyTiming& shipped_ring_arc(const LibertyLibrary& shipped, const KitRing& ring);

// Grid of one arc in seconds and farads, both axes strictly increasing
struct TimingGrid {
    std::vector<double> transitions, loads;
};

// The shipped table's grid with the kit description's added points, and one
// point more below an axis where the ring runs below it. That point is 0.9
// of the least transition or load that the ring needs, rounded down to two
// significant digits in the library's units, so that the chain never reads
// the table below its grid.
TimingGrid timing_grid(const LibertyTable& shipped, double time_unit, double load_unit, double least_transition,
                       double least_load, const KitTiming& added = {});

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------
// One ramp-driven case per grid point and output edge: rising output first,
// then transitions outer and loads inner
std::vector<TableCase> timing_cases(const KitRing& ring, const TimingGrid& grid);

// Slot of each case for run_table_rounds: one per ring and output edge, in
// the order of their first cases
std::vector<int> timing_slots(const std::vector<TableCase>& cases);

// The four tables of the arc in library units, from the results of
// timing_cases in its order. A result count unlike the grid's, a delay that
// is not finite or a transition that is not positive is an error naming the
// point. A delay may be negative, with a slow input and a small load.
TimingArcTables timing_tables(const KitRing& ring, const TimingGrid& grid, const std::vector<StageResult>& results,
                              double time_unit, double load_unit);

}  // namespace tact
