// ---------------------------------------------------------------------------
// pending.h
// Pending list rows and the built-corner check
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tact {

struct PendingRow {
    std::string key, reason;
    int line = 0;
};

// Rows of signoff/pending: a key, white space and a reason of three words or more
std::vector<PendingRow> read_pending(const std::string& path);

// Rows that would hold an accuracy gate open (kit median, independent check,
// ring): signoff spec rows of those names and tact:gate rows. These may never
// stand on the list.
std::vector<std::string> accuracy_rows(const std::vector<PendingRow>& rows);

struct CornerStatus {
    std::string corner;
    bool built = false;
    std::string row;   // pending key that lists it, if any
};

struct CornerReport {
    std::vector<CornerStatus> corners;
    std::vector<std::string> problems;
};

// Every locked corner of a kit is either built (it has a lib in one of the
// kit's configurations, and a spec row of that configuration on the kit
// median and one on the independent check name it) or listed under
// tact:corner:KIT/CORNER, never both. The reason starts with
// "tool:" for a corner not built yet, or with "left out:" for one whose kit
// median misses its limit, which the audit judges.
CornerReport check_corners(const std::vector<std::string>& config_paths, const std::string& limits_path,
                           const std::vector<PendingRow>& pending, const std::string& kit);

// The patch library and the timing library of one corner are never read in
// one configuration, because OpenSTA warns on a cell without timing groups
// beside the same cell with them. A timing configuration lists only timing
// libraries (tact_KIT_CORNER_timing.lib), at corners built in the patch
// configurations, and a patch configuration lists none.
std::vector<std::string> check_timing_configs(const std::vector<std::string>& patch_configs,
                                              const std::vector<std::string>& timing_configs,
                                              const CornerReport& corners);

// ---------------------------------------------------------------------------
// Slew window rows
// ---------------------------------------------------------------------------
// One kit corner with its committed check and findings reports
struct ReportedCorner {
    std::string kit, corner;
    std::string check_path, findings_path;
    bool skew_figure = false;   // the kit description names a simultaneous switching figure
};

inline const char* const slew_window_prefix = "tact:spec:slew_window/";

inline std::string slew_window_key(const std::string& kit, const std::string& corner)
{
    return slew_window_prefix + kit + "/" + corner;
}

// A corner whose check report has a written pin edge with C_slew outside 5 %
// or 0.1 fF of the reference capacitor stands under slew_window_key, with a
// reason that starts with its count ("N of M written pin edges") and names
// the worst pin edge with its figure and the slew-window figure of the
// simultaneous switching gate. A row for a corner with none, or for a corner
// that is not reported, is a problem too. A missing report is an error.
std::vector<std::string> check_slew_window_rows(const std::vector<ReportedCorner>& corners,
                                                const std::vector<PendingRow>& pending);

}  // namespace tact
