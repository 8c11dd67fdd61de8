// ---------------------------------------------------------------------------
// correlate.h
// Ring correlation of every kit corner, four ways
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "audit/audit.h"
#include "engine/kit.h"
#include "ring/report.h"

namespace tact {

struct RingOptions {
    std::vector<std::string> kits;      // every kit under kits/ when empty
    std::vector<std::string> corners;   // every corner of each kit when empty or "all"
    int workers = 1;
    std::optional<std::string> measured;
};

// TACT's Liberty of one kit corner for the ring cells: the written library
// where it holds every ring cell, else the candidate library, which then
// marks the corner. A corner with neither was not audited and is an error.
struct RingCapacitances {
    std::string path;
    bool candidate = false;
};

RingCapacitances ring_capacitances(const AuditPaths& paths, const Kit& kit, const KitCorner& corner);

// Ways 1 to 4 and the attribution of every ring, written to
// build/report/ring.txt, ring.csv and ring.json, the way-3 load scripts to
// build/sta/KIT/CORNER, and the ring cells' timing library of each corner,
// as a candidate and, at a built corner, with the cells whose rings pass.
// Returns the number of failed kit corners and rings that fail the gate.
int correlate_rings(const AuditPaths& paths, const RingOptions& options);

}  // namespace tact
