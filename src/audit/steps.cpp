// ---------------------------------------------------------------------------
// steps.cpp
// Window step against a run fine throughout
// ---------------------------------------------------------------------------
#include "audit/steps.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

#include "audit/states.h"
#include "audit/text_table.h"
#include "measure/choice.h"

namespace tact {

namespace fs = std::filesystem;

std::string step_key(const std::string& kit, const std::string& corner, const StepPinEdge& pin_edge)
{
    return fmt::format("tact:step:{}/{}/{}/{}/{}", kit, corner, pin_edge.cell, pin_edge.pin,
                       edge_name(pin_edge.edge));
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------
StepComparison compare_steps(const std::string& kit, const std::string& corner,
                             const std::vector<StepPinEdge>& expected, const std::vector<Record>& window,
                             const std::vector<Record>& fine, const std::vector<PendingRow>& pending)
{
    StepComparison out;
    std::set<std::string> keys;
    for (const auto& pin_edge : expected) {
        const std::string where = fmt::format("{} {} {}", pin_edge.cell, pin_edge.pin, edge_name(pin_edge.edge));
        auto select = [&](const std::vector<Record>& records, const char* run) {
            std::map<std::string, Record> states;
            for (const auto& record : records) {
                if (record.cell != pin_edge.cell || record.pin != pin_edge.pin || record.edge != pin_edge.edge)
                    continue;
                if (!states.emplace(record.state, record).second)
                    out.problems.push_back(fmt::format("{}: state '{}' twice in the {} run", where, record.state, run));
            }
            if (states.empty()) out.problems.push_back(fmt::format("{}: no record in the {} run", where, run));
            return states;
        };
        const auto coarse = select(window, "window-step");
        const auto reference = select(fine, "fine");
        if (coarse.empty() || reference.empty()) continue;

        StepRow row;
        row.cell = pin_edge.cell;
        row.pin = pin_edge.pin;
        row.edge = pin_edge.edge;
        row.key = step_key(kit, corner, pin_edge);
        bool complete = true;
        std::vector<Record> coarse_list, reference_list;
        for (const auto& [state, record] : reference) {
            auto found = coarse.find(state);
            if (found == coarse.end()) {
                out.problems.push_back(fmt::format("{}: state '{}' is missing from the window-step run", where, state));
                complete = false;
                continue;
            }
            const Record& other = found->second;
            if (!record.verified || !other.verified) {
                out.problems.push_back(fmt::format("{}: state '{}' is not verified in the {} run", where, state,
                                                   record.verified ? "window-step" : "fine"));
                complete = false;
                continue;
            }
            if (!(std::fabs(record.windows.q_delay) > 0)) {
                out.problems.push_back(fmt::format("{}: state '{}' draws no charge in the fine run", where, state));
                complete = false;
                continue;
            }
            const double difference = (other.windows.q_delay - record.windows.q_delay) / record.windows.q_delay;
            if (row.states == 0 || std::fabs(difference) > std::fabs(row.worst)) {
                row.worst = difference;
                row.state = state;
            }
            ++row.states;
            row.points += other.windows.points;
            row.fine_points += record.windows.points;
            coarse_list.push_back(other);
            reference_list.push_back(record);
        }
        for (const auto& [state, record] : coarse)
            if (!reference.count(state)) {
                out.problems.push_back(fmt::format("{}: state '{}' is missing from the fine run", where, state));
                complete = false;
            }
        if (!complete) continue;

        const double written = choose_value(reference_list).c_delay;
        row.written = (choose_value(coarse_list).c_delay - written) / written;
        row.miss = std::fabs(row.worst) > step_limit;
        keys.insert(row.key);
        const bool listed = std::any_of(pending.begin(), pending.end(), [&](const PendingRow& r) { return r.key == row.key; });
        if (row.miss && !listed)
            out.problems.push_back(fmt::format("{}: the window step differs by {:+.3f} % in state '{}', past {:.1f} %, "
                                               "and {} is not listed", where, 100 * row.worst, row.state,
                                               100 * step_limit, row.key));
        if (!row.miss && listed)
            out.problems.push_back(fmt::format("{}: the window step agrees within {:.3f} %, so the row {} must be "
                                               "removed", where, 100 * std::fabs(row.worst), row.key));
        out.rows.push_back(row);
    }

    // rows of this kit and corner that name no compared pin edge
    const std::string prefix = fmt::format("tact:step:{}/{}/", kit, corner);
    for (const auto& row : pending)
        if (row.key.rfind(prefix, 0) == 0 && !keys.count(row.key))
            out.problems.push_back(fmt::format("signoff/pending:{}: {} names no compared pin edge", row.line, row.key));
    return out;
}

void write_steps_text(std::ostream& out, const StepComparison& comparison)
{
    TextTable table;
    for (const char* header : {"cell", "pin", "edge"}) table.column(header, TextTable::Align::Left);
    for (const char* header : {"states", "worst_%", "written_%", "points", "fine_points"})
        table.column(header, TextTable::Align::Right);
    table.column("worst state", TextTable::Align::Left);
    table.column("verdict", TextTable::Align::Left);
    for (const auto& row : comparison.rows)
        table.row({row.cell, row.pin, edge_name(row.edge), std::to_string(row.states),
                   fmt::format("{:+.4f}", 100 * row.worst), fmt::format("{:+.4f}", 100 * row.written),
                   std::to_string(row.points), std::to_string(row.fine_points), row.state.empty() ? "-" : row.state,
                   row.miss ? "miss" : "agrees"});
    table.write(out);
    out << fmt::format("\nLimit {:.1f} % on q_delay in every state. points are the accepted time points inside the "
                       "windows, summed over the states.\n", 100 * step_limit);
    for (const auto& problem : comparison.problems) out << "error: " << problem << "\n";
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------
StepComparison run_step_comparison(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                                   const std::vector<std::string>& pins, int workers,
                                   const std::vector<PendingRow>& pending)
{
    // CELL/PIN, or CELL for every measured pin
    std::map<std::string, std::set<std::string>> wanted;
    for (const auto& item : pins) {
        const auto slash = item.find('/');
        auto& set = wanted[item.substr(0, slash)];
        if (slash != std::string::npos) set.insert(item.substr(slash + 1));
    }
    std::vector<std::string> names;
    for (const auto& [name, set] : wanted) names.push_back(name);
    const CellSetups prepared = prepare_cells(paths, kit, corner, names);
    const LibertyLibrary& shipped = prepared.shipped;

    std::vector<StepPinEdge> expected;
    std::vector<Task> tasks;
    std::vector<bool> task_fine;
    for (const auto& kit_cell : prepared.cells) {
        const LibertyCell& cell = shipped.cell(kit_cell.name);
        std::set<std::string> selected = wanted.at(cell.name);
        const auto measured = measured_pins(cell);
        for (const auto& pin : selected)
            if (std::find(measured.begin(), measured.end(), pin) == measured.end())
                throw std::runtime_error(fmt::format("{} has no measured pin {}", cell.name, pin));
        if (selected.empty()) selected.insert(measured.begin(), measured.end());
        for (const auto& pin : measured)
            if (selected.count(pin))
                for (Edge edge : {Edge::Rise, Edge::Fall}) expected.push_back({cell.name, pin, edge});

        std::vector<Measurement> plan;
        for (const auto& measurement : plan_measurements(cell, kit_cell.ties))
            if (selected.count(measurement.pin)) plan.push_back(measurement);

        for (bool fine : {false, true}) {
            HarnessSetup setup = prepared.setup_of(kit, corner, cell.name);
            setup.fine_throughout = fine;
            for (auto& measurements : split_jobs(cell, plan)) {
                Job job;
                job.setup = setup;
                job.label = fmt::format("{} {} {}{}{}", kit.name, corner.name, cell.name,
                                        cell.ff.present ? " " + measurements.front().pin : "", fine ? " fine" : "");
                job.measurements = std::move(measurements);
                tasks.push_back({job.label, job.measurements.size() * (fine ? 4 : 1),
                                 [job](const std::string& folder) { return measure_job(job, folder); }});
                task_fine.push_back(fine);
            }
        }
    }

    const auto results = run_tasks(tasks, workers, (paths.build / "run" / "steps").string());
    std::vector<Record> window, fine;
    std::vector<std::string> failures;
    for (size_t k = 0; k < results.size(); ++k) {
        const JobResult job = job_result(results[k]);
        if (!job.ok) {
            failures.push_back(fmt::format("{}: {}", results[k].label, job.error));
            continue;
        }
        auto& into = task_fine[k] ? fine : window;
        into.insert(into.end(), job.records.begin(), job.records.end());
    }

    StepComparison comparison = compare_steps(kit.name, corner.name, expected, window, fine, pending);
    comparison.problems.insert(comparison.problems.begin(), failures.begin(), failures.end());
    return comparison;
}

}  // namespace tact
