// ---------------------------------------------------------------------------
// audit.h
// Audit of one kit at one corner
// ---------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "audit/check.h"
#include "audit/findings.h"
#include "audit/match.h"
#include "audit/pending.h"
#include "engine/kit.h"
#include "engine/worker.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "measure/record.h"

namespace tact {

struct AuditPaths {
    std::filesystem::path root  = ".";
    std::filesystem::path build = "build";

    std::filesystem::path kits() const { return root / "kits"; }
    std::filesystem::path harness_deck() const { return root / "decks" / "harness.sp"; }
    std::filesystem::path reference_deck() const { return root / "decks" / "reference.sp"; }
    std::filesystem::path skew_deck() const { return root / "decks" / "skew.sp"; }
    std::filesystem::path pending() const { return root / "signoff" / "pending"; }
    std::filesystem::path cache() const { return build / "cache"; }
    std::filesystem::path report(const std::string& kit, const std::string& corner) const
    {
        return build / "report" / kit / corner;
    }
    std::filesystem::path records(const std::string& kit, const std::string& corner) const
    {
        return build / "records" / kit / corner;
    }
    std::filesystem::path library(const std::string& kit, const std::string& corner) const;
    std::filesystem::path candidate(const std::string& kit, const std::string& corner) const;

    // ring cells' timing library, written at a built corner, and its candidate
    std::filesystem::path timing_library(const std::string& kit, const std::string& corner) const;
    std::filesystem::path timing_candidate(const std::string& kit, const std::string& corner) const;
};

struct AuditTotals {
    int model_loads = 0;
    int transients  = 0;
    int operating_points = 0;
    int cache_hits  = 0;
    long window_points = 0;          // accepted time points inside the windows, every record
    int fewest_window_points = 0;    // of one record
    int check_model_loads = 0;
    int check_transients  = 0;
    int failures    = 0;

    // wall-clock seconds, reported only
    double measure_seconds = 0;
    double check_seconds   = 0;

    // skew sweeps
    int skew_model_loads = 0;
    int skew_transients  = 0;
    int skew_cache_hits  = 0;
    double skew_seconds  = 0;
};

// Pin edges swept over skew: every pin edge of the kit's skew cells, or the
// gate figure's alone
enum class SkewScope { All, Figure };

// Measure, write the candidate library, check it independently, apply the
// pending rows and write the delivered library and reports. Failures are
// printed and counted in totals; the cells concerned are not written.
void audit_kit_corner(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                      const std::vector<std::string>& only_cells, int workers,
                      const std::vector<PendingRow>& pending, AuditTotals& totals,
                      SkewScope skew_scope = SkewScope::All);

// ---------------------------------------------------------------------------
// Steps of the audit
// ---------------------------------------------------------------------------
// Cells of the kit description, or the named ones; an unknown name is an error
std::vector<KitCell> select_cells(const Kit& kit, const std::vector<std::string>& only_cells);

// Shipped Liberty and netlists of some cells and the kit's driver, for the
// commands that build harnesses outside an audit (decks, steps). Netlist and
// template paths are absolute, so that a deck runs from any folder.
struct CellSetups {
    std::vector<KitCell> cells;
    LibertyLibrary shipped;
    std::map<std::string, Subckt> netlists;
    std::string template_path;

    // refers to this object's library, which must outlive the setup
    HarnessSetup setup_of(const Kit& kit, const KitCorner& corner, const std::string& cell) const;
};
CellSetups prepare_cells(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                         const std::vector<std::string>& only_cells);

// Corners of the kit description in their order: none given is the first
// (typical) one, "all" is every one, and an unknown name is an error that
// names the kit's corners
std::vector<const KitCorner*> select_corners(const Kit& kit, const std::vector<std::string>& names);

// The kit named by counterpart_kit, read from the folder of the kit file
Kit load_counterpart_kit(const Kit& kit);

// Counterpart of every cell in `other`, the counterpart kit's shipped Liberty
// read whole. A counterpart or ties other than the kit description states is
// an error that names the kit file.
std::vector<Counterpart> match_counterparts(const Kit& kit, const std::vector<KitCell>& cells,
                                            const LibertyLibrary& shipped, const Kit& other_kit,
                                            const LibertyLibrary& other);

// Every state of every measured pin, both edges, with tied sides held
std::vector<Measurement> plan_measurements(const LibertyCell& cell, const std::map<std::string, bool>& ties = {});

// One job per cell, or per pin of a flip-flop
std::vector<std::vector<Measurement>> split_jobs(const LibertyCell& cell, std::vector<Measurement> plan);

// A pin edge whose Miller part a failed holding state leaves not defined
struct MillerMiss {
    std::string pin;
    Edge        edge = Edge::Rise;
    HoldingMiss miss;
};

// Values of one measured cell, before the check
struct CellResult {
    std::string name;
    bool ok = false;
    std::vector<Finding> findings;
    std::vector<MillerMiss> miller_misses;
    std::vector<StateRow> states;   // flip-flops only
    PatchCell patch;
};

// Chooses the written value of every pin edge, compares it with the shipped
// attribute, and fills the patch cell (area left at zero). ramp is the
// harness driver's input ramp in seconds.
CellResult analyse_cell(const Kit& kit, const LibertyLibrary& shipped, const KitCell& cell, double ramp,
                        const std::vector<Record>& records);

// pending key of a corner that is not built, or left out of the written
// libraries because its kit median misses the kit's limit
std::string corner_key(const Kit& kit, const std::string& corner);

// A corner listed with a reason that starts with "left out:" is never
// written. Over the whole kit, a median past the limit must be listed so, and
// a listed one within it must not be; over some cells it is not judged.
enum class CornerVerdict { Delivered, LeftOut, UnlistedMiss, ListedPass, NotJudged };
CornerVerdict judge_corner(double median_pct, double limit_pct, bool whole_kit, bool listed_left_out);

// pending key that leaves a cell out of one corner's library
std::string left_out_key(const Kit& kit, const std::string& cell, const std::string& corner);

// pending key of a pin edge whose Miller part a failed holding state voids
std::string miller_key(const Kit& kit, const std::string& cell, const std::string& corner, const std::string& pin,
                       Edge edge);

// Every holding miss must stand on the pending list, and every miller row
// of a measured cell of this corner must still hold a miss. Returns the
// problems, one message each.
std::vector<std::string> judge_holding_misses(const Kit& kit, const std::string& corner,
                                              const std::vector<CellResult>& results,
                                              const std::vector<PendingRow>& pending);

}  // namespace tact
