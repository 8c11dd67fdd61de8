// ---------------------------------------------------------------------------
// check.cpp
// Independent check of written pin capacitance
// ---------------------------------------------------------------------------
#include "audit/check.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "audit/text_table.h"

namespace tact {

// ---------------------------------------------------------------------------
// JSON
// ---------------------------------------------------------------------------
void to_json(nlohmann::json& out, const CheckPoint& point)
{
    out = {{"kit", point.kit},
           {"corner", point.corner},
           {"cell", point.cell},
           {"pin", point.pin},
           {"state", point.state},
           {"edge", edge_name(point.edge)},
           {"written", point.written},
           {"driver_delay", point.driver_delay},
           {"reference", point.reference},
           {"reference_delay", point.reference_delay},
           {"runs", point.runs},
           {"agrees", point.agrees}};
}

void from_json(const nlohmann::json& in, CheckPoint& point)
{
    auto field = [&](const char* key) -> const nlohmann::json& {
        if (!in.contains(key)) throw std::runtime_error(fmt::format("check point has no field '{}'", key));
        return in.at(key);
    };
    try {
        point.kit = field("kit").get<std::string>();
        point.corner = field("corner").get<std::string>();
        point.cell = field("cell").get<std::string>();
        point.pin = field("pin").get<std::string>();
        point.state = field("state").get<std::string>();
        point.edge = parse_edge(field("edge").get<std::string>());
        point.written = field("written").get<double>();
        point.driver_delay = field("driver_delay").get<double>();
        point.reference = field("reference").get<double>();
        point.reference_delay = field("reference_delay").get<double>();
        point.runs = field("runs").get<int>();
        point.agrees = field("agrees").get<bool>();
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(std::string("check point has a mistyped field: ") + error.what());
    }
}

// ---------------------------------------------------------------------------
// Agreement
// ---------------------------------------------------------------------------
bool check_agrees(double written, double reference)
{
    if (!std::isfinite(written) || !std::isfinite(reference) || !(reference > 0) || !(written > 0))
        throw std::runtime_error("independent check has a capacitance that is not positive");
    return std::fabs(written - reference) <= std::max(0.05 * reference, 0.1e-15);
}

CheckSummary summarize_check(const std::vector<CheckPoint>& points)
{
    if (points.empty()) throw std::runtime_error("independent check has no point");
    CheckSummary summary;
    for (const auto& point : points) {
        ++summary.points;
        if (!check_agrees(point.written, point.reference)) ++summary.outside;
        summary.worst_pct = std::max(summary.worst_pct, 100 * std::fabs(point.difference()) / point.reference);
    }
    return summary;
}

CellVerdict judge_cell(const std::vector<CheckPoint>& points_of_cell, bool listed)
{
    if (points_of_cell.empty()) throw std::runtime_error("a cell has no check point");
    bool missed = false;
    for (const auto& point : points_of_cell) {
        if (point.cell != points_of_cell.front().cell) throw std::runtime_error("check points of two cells were mixed");
        missed = missed || !check_agrees(point.written, point.reference);
    }
    if (missed) return listed ? CellVerdict::LeftOut : CellVerdict::UnlistedMiss;
    return listed ? CellVerdict::ListedPass : CellVerdict::Written;
}

void write_check_text(std::ostream& out, const std::vector<CheckPoint>& points)
{
    using Align = TextTable::Align;
    TextTable table;
    for (const char* header : {"cell", "pin", "edge", "state"}) table.column(header, Align::Left);
    for (const char* header : {"written_fF", "reference_fF", "diff_fF", "diff_%", "delay_ps", "runs"})
        table.column(header, Align::Right);
    table.column("result", Align::Left);
    for (const auto& p : points)
        table.row({p.cell, p.pin, edge_name(p.edge), p.state.empty() ? "-" : p.state,
                   fmt::format("{:.3f}", p.written * 1e15), fmt::format("{:.3f}", p.reference * 1e15),
                   fmt::format("{:+.3f}", p.difference() * 1e15),
                   fmt::format("{:+.2f}", 100 * p.difference() / p.reference), fmt::format("{:.2f}", p.driver_delay * 1e12),
                   std::to_string(p.runs), p.agrees ? "agrees" : "OUTSIDE"});
    table.write(out);
    out << "\ndiff is the written value less the reference capacitor. A point agrees within 5 % of the\n"
           "reference capacitor or 0.1 fF.\n";
}

}  // namespace tact
