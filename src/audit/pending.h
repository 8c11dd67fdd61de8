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

}  // namespace tact
