// ---------------------------------------------------------------------------
// check.cpp
// Independent check of written pin capacitance
// ---------------------------------------------------------------------------
#include "audit/check.h"

#include <algorithm>
#include <cmath>
#include <sstream>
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
           {"agrees", point.agrees},
           {"c_slew", point.c_slew}};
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
        point.c_slew = field("c_slew").get<double>();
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

SlewCheckSummary summarize_slew_check(const std::vector<CheckPoint>& points)
{
    if (points.empty()) throw std::runtime_error("independent check has no point");
    SlewCheckSummary summary;
    double worst = -1;
    for (const auto& point : points) {
        ++summary.points;
        if (!check_agrees(point.c_slew, point.reference)) ++summary.outside;
        const double pct = 100 * point.slew_difference() / point.reference;
        if (std::fabs(pct) <= worst) continue;
        worst = std::fabs(pct);
        summary.cell = point.cell;
        summary.pin = point.pin;
        summary.edge = point.edge;
        summary.worst_pct = pct;
        summary.c_slew = point.c_slew;
        summary.reference = point.reference;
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
    for (const char* header : {"C_slew_fF", "slew_diff_fF", "slew_diff_%"}) table.column(header, Align::Right);
    table.column("slew_result", Align::Left);
    for (const auto& p : points)
        table.row({p.cell, p.pin, edge_name(p.edge), p.state.empty() ? "-" : p.state,
                   fmt::format("{:.3f}", p.written * 1e15), fmt::format("{:.3f}", p.reference * 1e15),
                   fmt::format("{:+.3f}", p.difference() * 1e15),
                   fmt::format("{:+.2f}", 100 * p.difference() / p.reference), fmt::format("{:.2f}", p.driver_delay * 1e12),
                   std::to_string(p.runs), p.agrees ? "agrees" : "OUTSIDE", fmt::format("{:.3f}", p.c_slew * 1e15),
                   fmt::format("{:+.3f}", p.slew_difference() * 1e15),
                   fmt::format("{:+.2f}", 100 * p.slew_difference() / p.reference),
                   check_agrees(p.c_slew, p.reference) ? "agrees" : "outside"});
    table.write(out);
    out << "\ndiff is the written value less the reference capacitor. A point agrees within 5 % of the\n"
           "reference capacitor or 0.1 fF, and result is judged. slew_diff is the pin edge's C_slew less\n"
           "the same reference capacitor under the same rule, reported and not judged.\n";
}

// ---------------------------------------------------------------------------
// C_slew summary
// ---------------------------------------------------------------------------
namespace {

const char* const slew_title = "C_slew against the reference capacitor, reported and not judged";
const char* const slew_outside_label = "written pin edges outside 5 % or 0.1 fF";
const char* const slew_worst_label = "worst";

}  // namespace

void write_slew_summary(std::ostream& out, const SlewCheckSummary& summary)
{
    out << "\n" << slew_title << "\n";
    out << fmt::format("  {:<40} {} of {}\n", slew_outside_label, summary.outside, summary.points);
    out << fmt::format("  {:<40} {} {} {} {:+.2f} % ({:.3f} fF against {:.3f} fF)\n", slew_worst_label, summary.cell,
                       summary.pin, edge_name(summary.edge), summary.worst_pct, summary.c_slew * 1e15,
                       summary.reference * 1e15);
}

SlewCheckSummary read_slew_summary(const std::string& text, const std::string& path)
{
    std::istringstream in(text);
    std::string line;
    int number = 0, title = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line == slew_title) {
            title = number;
            break;
        }
    }
    if (!title) throw std::runtime_error(fmt::format("{}: no line '{}'", path, slew_title));

    // the two lines below the title, each its label then the figures
    auto next = [&](const char* label) {
        ++number;
        if (!std::getline(in, line))
            throw std::runtime_error(fmt::format("{}:{}: the C_slew summary ends before '{}'", path, number, label));
        const std::string head = "  " + std::string(label);
        if (line.rfind(head, 0) != 0)
            throw std::runtime_error(fmt::format("{}:{}: expected '{}' in the C_slew summary", path, number, label));
        return std::make_pair(line.substr(head.size()), number);
    };
    SlewCheckSummary summary;
    const auto [counts, counts_line] = next(slew_outside_label);
    std::istringstream count_words(counts);
    std::string of, rest;
    long outside = -1, points = -1;
    if (!(count_words >> outside >> of >> points) || of != "of" || (count_words >> rest) || outside < 0 ||
        points <= 0 || outside > points)
        throw std::runtime_error(fmt::format("{}:{}: garbled count '{}'", path, counts_line, counts));
    summary.outside = static_cast<size_t>(outside);
    summary.points = static_cast<size_t>(points);

    const auto [worst, worst_line] = next(slew_worst_label);
    std::istringstream worst_words(worst);
    std::string edge, percent, open, fF, against, fF_close;
    double c_slew = 0, reference = 0;
    const bool read = static_cast<bool>(worst_words >> summary.cell >> summary.pin >> edge >> summary.worst_pct >>
                                        percent >> open);
    if (read && open.size() > 1 && open.front() == '(') {
        try {
            c_slew = std::stod(open.substr(1));
        } catch (const std::exception&) {
            c_slew = 0;
        }
    }
    if (!read || percent != "%" || !(c_slew > 0) || !(worst_words >> fF >> against >> reference >> fF_close) ||
        fF != "fF" || against != "against" || fF_close != "fF)" || !(reference > 0) || (worst_words >> rest))
        throw std::runtime_error(fmt::format("{}:{}: garbled worst pin edge '{}'", path, worst_line, worst));
    try {
        summary.edge = parse_edge(edge);
    } catch (const std::exception& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", path, worst_line, error.what()));
    }
    summary.c_slew = c_slew * 1e-15;
    summary.reference = reference * 1e-15;
    return summary;
}

}  // namespace tact
