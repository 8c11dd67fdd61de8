// ---------------------------------------------------------------------------
// correlate.h
// Ring correlation of every kit corner, three ways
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

// Ways 1 to 3 and the attribution of every ring, written to
// build/report/ring.txt, ring.csv and ring.json, and the way-3 load scripts
// to build/sta/KIT/CORNER. Returns the number of failed kit corners.
int correlate_rings(const AuditPaths& paths, const RingOptions& options);

}  // namespace tact
