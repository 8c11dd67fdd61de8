// ---------------------------------------------------------------------------
// audit.cpp
// Audit of one kit at one corner
// ---------------------------------------------------------------------------
#include "audit/audit.h"

#include <algorithm>
#include <chrono>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "audit/delay_shift.h"
#include "audit/histogram.h"
#include "audit/search.h"
#include "audit/skew.h"
#include "audit/states.h"
#include "engine/cache.h"
#include "engine/netlist.h"
#include "engine/reference.h"
#include "liberty/function.h"
#include "liberty/lef.h"
#include "measure/choice.h"

namespace tact {

namespace fs = std::filesystem;

namespace {

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

void write_file(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path.string());
    out << text;
}

PinState state_from_text(const LibertyCell& cell, const KitCell& kit_cell, const std::string& pin, Edge edge,
                         const std::string& text)
{
    for (const auto& state : enumerate_states(cell, pin, edge, kit_cell.ties))
        if (state.text() == text) return state;
    throw std::runtime_error(fmt::format("{} {}: no state '{}'", cell.name, pin, text));
}

bool listed(const std::vector<PendingRow>& pending, const std::string& key)
{
    return std::any_of(pending.begin(), pending.end(), [&](const PendingRow& row) { return row.key == key; });
}

// Harness of one cell, with the kit's driver beside it
HarnessSetup harness_setup(const Kit& kit, const KitCorner& corner, const LibertyLibrary& shipped,
                           const std::map<std::string, Subckt>& netlists, const std::string& template_path,
                           const std::string& cell)
{
    HarnessSetup setup;
    setup.kit = &kit;
    setup.corner = &corner;
    setup.shipped = &shipped;
    setup.cell = cell;
    setup.netlists = {{cell, netlists.at(cell)}, {kit.driver_cell, netlists.at(kit.driver_cell)}};
    setup.template_path = template_path;
    return setup;
}

// One kit corner as the steps below share it
struct Context {
    const AuditPaths& paths;
    const Kit& kit;
    const KitCorner& corner;
    const LibertyLibrary& shipped;
    std::map<std::string, Subckt> netlists;
    std::string harness_deck;
    HarnessTiming timing;
    std::string run_root;
    int workers = 1;
    std::function<void(const std::string&)> fail;
    std::vector<Counterpart> counterparts;
    std::string other_library;
    std::string command;   // the tact command that writes this kit and corner
    std::string ngspice_version;
    SkewScope skew_scope = SkewScope::All;

    const KitCell& kit_cell(const std::string& name) const
    {
        for (const auto& cell : kit.cells)
            if (cell.name == name) return cell;
        throw std::runtime_error(fmt::format("cell {} is not in {}", name, kit.source_file));
    }

    HarnessSetup setup_of(const std::string& cell) const
    {
        return harness_setup(kit, corner, shipped, netlists, harness_deck, cell);
    }
};

}  // namespace

fs::path AuditPaths::library(const std::string& kit, const std::string& corner) const
{
    return build / "lib" / kit / corner / fmt::format("tact_{}_{}.lib", kit, corner);
}

fs::path AuditPaths::candidate(const std::string& kit, const std::string& corner) const
{
    return build / "lib" / kit / corner / "candidate" / fmt::format("tact_{}_{}.lib", kit, corner);
}

fs::path AuditPaths::timing_library(const std::string& kit, const std::string& corner) const
{
    return build / "lib" / kit / corner / fmt::format("tact_{}_{}_timing.lib", kit, corner);
}

fs::path AuditPaths::timing_candidate(const std::string& kit, const std::string& corner) const
{
    return build / "lib" / kit / corner / "candidate" / fmt::format("tact_{}_{}_timing.lib", kit, corner);
}

std::string left_out_key(const Kit& kit, const std::string& cell, const std::string& corner)
{
    return fmt::format("{}:liberty:{}/{}/present", kit.name, cell, corner);
}

std::string miller_key(const Kit& kit, const std::string& cell, const std::string& corner, const std::string& pin,
                       Edge edge)
{
    return fmt::format("tact:miller:{}/{}/{}/{}/{}", kit.name, cell, corner, pin, edge_name(edge));
}

// ---------------------------------------------------------------------------
// Corners, cells and measurement plan
// ---------------------------------------------------------------------------
CellSetups prepare_cells(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                         const std::vector<std::string>& only_cells)
{
    CellSetups out;
    out.cells = select_cells(kit, only_cells);
    std::set<std::string> wanted = {kit.driver_cell};
    for (const auto& cell : out.cells) wanted.insert(cell.name);
    out.shipped = read_liberty(corner.liberty, wanted);
    out.netlists = prepare_netlists(kit, std::vector<std::string>(wanted.begin(), wanted.end()),
                                    fs::absolute(paths.build / "netlist").string(), fs::absolute(paths.root).string());
    out.template_path = fs::absolute(paths.harness_deck()).string();
    return out;
}

HarnessSetup CellSetups::setup_of(const Kit& kit, const KitCorner& corner, const std::string& cell) const
{
    return harness_setup(kit, corner, shipped, netlists, template_path, cell);
}

std::vector<const KitCorner*> select_corners(const Kit& kit, const std::vector<std::string>& names)
{
    std::vector<const KitCorner*> chosen;
    if (names.empty()) {
        chosen.push_back(&kit.corners.front());
        return chosen;
    }
    if (names.size() == 1 && names.front() == "all") {
        for (const KitCorner& corner : kit.corners) chosen.push_back(&corner);
        return chosen;
    }
    for (const std::string& name : names) {
        const KitCorner* corner = &kit.corner(name);
        if (std::find(chosen.begin(), chosen.end(), corner) != chosen.end())
            throw std::runtime_error("corner " + name + " is given twice");
        chosen.push_back(corner);
    }
    return chosen;
}

std::vector<KitCell> select_cells(const Kit& kit, const std::vector<std::string>& only_cells)
{
    for (const auto& name : only_cells)
        if (std::none_of(kit.cells.begin(), kit.cells.end(), [&](const KitCell& cell) { return cell.name == name; }))
            throw std::runtime_error(fmt::format("cell {} is not audited in kit {} ({})", name, kit.name,
                                                 kit.source_file));

    std::vector<KitCell> cells;
    for (const auto& cell : kit.cells)
        if (only_cells.empty() || std::find(only_cells.begin(), only_cells.end(), cell.name) != only_cells.end())
            cells.push_back(cell);
    if (cells.empty()) throw std::runtime_error(fmt::format("no cell of kit {} was selected", kit.name));
    return cells;
}

// ---------------------------------------------------------------------------
// Counterparts
// ---------------------------------------------------------------------------
Kit load_counterpart_kit(const Kit& kit)
{
    const std::string folder = fs::path(kit.source_file).parent_path().string();
    try {
        return load_kit_by_name(folder, kit.counterpart_kit);
    } catch (const KitError& error) {
        throw KitError(fmt::format("{}: counterpart_kit: {}", kit.source_file, error.what()));
    }
}

std::vector<Counterpart> match_counterparts(const Kit& kit, const std::vector<KitCell>& cells,
                                            const LibertyLibrary& shipped, const Kit& other_kit,
                                            const LibertyLibrary& other)
{
    std::vector<Counterpart> found;
    std::string problems;
    for (const auto& cell : cells) {
        found.push_back(pair_counterpart(shipped, cell, other, other_kit));
        const std::string problem = counterpart_problem(kit, cell, found.back(), other_kit.library);
        if (!problem.empty()) problems += (problems.empty() ? "" : "\n") + problem;
    }
    if (!problems.empty()) throw MatchError(problems);
    return found;
}

std::vector<Measurement> plan_measurements(const LibertyCell& cell, const std::map<std::string, bool>& ties)
{
    std::vector<Measurement> plan;
    for (const auto& pin : measured_pins(cell))
        for (Edge edge : {Edge::Rise, Edge::Fall})
            for (const auto& state : enumerate_states(cell, pin, edge, ties)) plan.push_back({pin, edge, state});
    return plan;
}

std::vector<std::vector<Measurement>> split_jobs(const LibertyCell& cell, std::vector<Measurement> plan)
{
    if (!cell.ff.present) return {plan};
    std::vector<std::vector<Measurement>> jobs;
    for (const auto& pin : measured_pins(cell)) {
        std::vector<Measurement> job;
        for (const auto& measurement : plan)
            if (measurement.pin == pin) job.push_back(measurement);
        if (!job.empty()) jobs.push_back(job);
    }
    return jobs;
}

// ---------------------------------------------------------------------------
// Analysis of one cell
// ---------------------------------------------------------------------------
CellResult analyse_cell(const Kit& kit, const LibertyLibrary& shipped, const KitCell& kit_cell, double ramp,
                        const std::vector<Record>& records)
{
    const LibertyCell& cell = shipped.cell(kit_cell.name);
    for (const auto& [pin, attribute] : kit_cell.shipped)
        if (!cell.pin(pin))
            throw std::runtime_error(fmt::format("{}: shipped names pin {} of {}, which has no such pin",
                                                 kit.source_file, pin, cell.name));

    CellResult result;
    result.name = cell.name;
    PatchCell& patch = result.patch;
    patch.name = cell.name;
    patch.ff = cell.ff;
    const auto measured = measured_pins(cell);
    const double unit = shipped.capacitive_load_unit_farads;

    for (const auto& pin : cell.pins) {
        PatchPin out;
        out.name = pin.name;
        out.direction = pin.direction;
        if (pin.direction == "output") {
            out.function = pin.function;
            out.three_state = pin.three_state;
        }
        out.clock = cell.ff.present && parse_function(cell.ff.clocked_on).variables().count(pin.name) > 0;
        if (std::find(measured.begin(), measured.end(), pin.name) == measured.end()) {
            patch.pins.push_back(out);
            continue;
        }

        std::map<Edge, PinEdgeValue> values;
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            std::vector<Record> edge_records;
            for (const auto& record : records)
                if (record.pin == pin.name && record.edge == edge) edge_records.push_back(record);
            const PinEdgeValue value = choose_value(edge_records);
            for (const auto& miss : value.holding_misses) result.miller_misses.push_back({pin.name, edge, miss});
            if (cell.ff.present)
                for (const auto& record : edge_records)
                    result.states.push_back({cell.name, pin.name, record.state, edge, record.state_class,
                                             record.windows.c_delay, record.windows.c_slew,
                                             record.state == value.state});

            auto named = kit_cell.shipped.find(pin.name);
            const std::string attribute = edge_attribute(edge, named == kit_cell.shipped.end() ? "" : named->second);
            Finding finding = make_finding(value, shipped, kit_cell.counterpart, attribute);
            finding.ties = kit_cell.ties;

            // driver input edge is opposite to the pin edge, because the driver inverts
            const Edge driver_edge = edge == Edge::Rise ? Edge::Fall : Edge::Rise;
            const double transition = ramp_transition(ramp, shipped.thresholds, driver_edge);
            const DelayShift shift = delay_shift(shipped, kit.driver_cell, kit.driver_output, kit.driver_input, edge,
                                                 transition, finding.c_delay, finding.shipped);
            finding.delay_shift = shift.shift;
            finding.shift_extrapolated = shift.extrapolated;
            result.findings.push_back(finding);
            values.emplace(edge, value);
        }
        out.rise_capacitance = values.at(Edge::Rise).c_delay / unit;
        out.fall_capacitance = values.at(Edge::Fall).c_delay / unit;
        out.capacitance = pin_capacitance(values.at(Edge::Rise), values.at(Edge::Fall)) / unit;
        patch.pins.push_back(out);
    }
    result.ok = true;
    return result;
}

std::vector<std::string> judge_holding_misses(const Kit& kit, const std::string& corner,
                                              const std::vector<CellResult>& results,
                                              const std::vector<PendingRow>& pending)
{
    std::vector<std::string> problems;
    std::set<std::string> keys;
    for (const auto& result : results) {
        if (!result.ok) continue;
        for (const auto& miss : result.miller_misses) {
            const std::string key = miller_key(kit, result.name, corner, miss.pin, miss.edge);
            keys.insert(key);
            if (listed(pending, key)) continue;
            problems.push_back(fmt::format("{} {} {} {}: holding state '{}' failed ({}), so the Miller part is not "
                                           "defined, and the edge is not listed as {} with its bump of {:.1f} % of vdd",
                                           kit.name, result.name, miss.pin, edge_name(miss.edge), miss.miss.state,
                                           miss.miss.message, key, 100 * miss.miss.bump));
        }
    }

    // rows of measured cells at this corner that no longer fail
    for (const auto& result : results) {
        if (!result.ok) continue;
        const std::string prefix = fmt::format("tact:miller:{}/{}/{}/", kit.name, result.name, corner);
        for (const auto& row : pending)
            if (row.key.rfind(prefix, 0) == 0 && !keys.count(row.key))
                problems.push_back(fmt::format("{} holds no failed holding state, so the row {} must be removed",
                                               row.key.substr(prefix.size()), row.key));
    }
    return problems;
}

namespace {

// ---------------------------------------------------------------------------
// Measurement
// ---------------------------------------------------------------------------
std::vector<CellResult> measure_cells(const Context& context, const std::vector<KitCell>& cells,
                                      AuditTotals& totals)
{
    const Kit& kit = context.kit;
    const std::string& version = context.ngspice_version;
    std::vector<Task> tasks;
    std::vector<size_t> task_cell;
    for (size_t k = 0; k < cells.size(); ++k) {
        const LibertyCell& cell = context.shipped.cell(cells[k].name);
        const HarnessSetup setup = context.setup_of(cell.name);
        const std::vector<std::string> digests = circuit_file_digests(setup);
        for (auto& measurements : split_jobs(cell, plan_measurements(cell, cells[k].ties))) {
            Job job;
            job.setup = setup;
            job.label = fmt::format("{} {} {}", kit.name, context.corner.name, cell.name);
            if (cell.ff.present) job.label += " " + measurements.front().pin;
            job.measurements = std::move(measurements);
            job.cache_folder = fs::absolute(context.paths.cache()).string();
            job.ngspice_version = version;
            job.file_digests = digests;
            tasks.push_back({job.label, job.measurements.size(),
                             [job](const std::string& folder) { return measure_job(job, folder); }});
            task_cell.push_back(k);
        }
    }
    const auto measured = run_tasks(tasks, context.workers, context.run_root);

    // records of each cell from its jobs
    std::vector<std::vector<Record>> records(cells.size());
    std::vector<bool> failed(cells.size(), false);
    for (size_t t = 0; t < measured.size(); ++t) {
        const JobResult job = job_result(measured[t]);
        totals.model_loads += job.model_loads;
        totals.transients += job.transients;
        totals.operating_points += job.operating_points;
        totals.cache_hits += job.cache_hits;
        if (!job.ok) {
            context.fail(fmt::format("{}: {}", measured[t].label, job.error));
            failed[task_cell[t]] = true;
            continue;
        }
        auto& cell_records = records[task_cell[t]];
        cell_records.insert(cell_records.end(), job.records.begin(), job.records.end());
        for (const auto& record : job.records) {
            const bool first = totals.window_points == 0;
            totals.window_points += record.windows.points;
            if (first || record.windows.points < totals.fewest_window_points)
                totals.fewest_window_points = record.windows.points;
        }
    }

    std::vector<CellResult> results;
    for (size_t k = 0; k < cells.size(); ++k) {
        CellResult result;
        result.name = cells[k].name;
        if (failed[k]) {
            results.push_back(result);
            continue;
        }
        write_file(context.paths.records(kit.name, context.corner.name) / (cells[k].name + ".json"),
                   nlohmann::json(records[k]).dump(1));
        try {
            result = analyse_cell(kit, context.shipped, cells[k], context.timing.ramp, records[k]);
            result.patch.area = lef_area(kit.lef, cells[k].name);
        } catch (const std::exception& error) {
            context.fail(fmt::format("{} {} {}: {}", kit.name, context.corner.name, cells[k].name, error.what()));
            result = CellResult{};
            result.name = cells[k].name;
        }
        results.push_back(result);
    }
    return results;
}

// ---------------------------------------------------------------------------
// Simultaneous switching, one job per pin edge
// ---------------------------------------------------------------------------
std::vector<SkewSummary> sweep_skews(const Context& context, const std::vector<KitCell>& cells,
                                     std::vector<CellResult>& results, AuditTotals& totals)
{
    const Kit& kit = context.kit;
    const std::string deck = fs::absolute(context.paths.skew_deck()).string();

    // a cell whose measurement failed has no value to set its range beside
    std::vector<KitCell> swept_cells;
    for (const auto& kit_cell : cells) {
        const bool measured = std::any_of(results.begin(), results.end(),
                                          [&](const CellResult& r) { return r.ok && r.name == kit_cell.name; });
        if (measured && std::find(kit.skew.cells.begin(), kit.skew.cells.end(), kit_cell.name) != kit.skew.cells.end())
            swept_cells.push_back(kit_cell);
    }
    if (swept_cells.empty()) return {};
    const SkewGrid grid = read_skew_grid(read_text_file(deck), deck);

    std::vector<Task> tasks;
    for (const auto& kit_cell : swept_cells) {
        const LibertyCell& cell = context.shipped.cell(kit_cell.name);
        const HarnessSetup setup = harness_setup(kit, context.corner, context.shipped, context.netlists, deck,
                                                 cell.name);
        const std::vector<std::string> digests = circuit_file_digests(setup);
        for (const auto& pin : cell.inputs())
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                const bool figure = cell.name == kit.skew.figure_cell && pin == kit.skew.figure_pin &&
                                    edge_name(edge) == kit.skew.figure_edge;
                if (context.skew_scope == SkewScope::Figure && !figure) continue;
                SkewJob job;
                job.setup = setup;
                job.pin = pin;
                job.side = side_input(cell, pin);
                job.edge = edge;
                job.state = single_input_state(cell, pin, edge, kit_cell.ties);
                job.side_state = single_input_state(cell, job.side, edge, kit_cell.ties);
                job.grid = grid;
                job.label = fmt::format("{} {} {} {} {} skew", kit.name, context.corner.name, cell.name, pin,
                                        edge_name(edge));
                job.cache_folder = fs::absolute(context.paths.cache()).string();
                job.ngspice_version = context.ngspice_version;
                job.file_digests = digests;
                tasks.push_back({job.label, static_cast<size_t>(2 * grid.steps),
                                 [job](const std::string& folder) { return sweep_job(job, folder); }});
            }
    }
    std::vector<SkewSummary> summaries;
    const auto swept = run_tasks(tasks, context.workers, context.run_root);
    for (const auto& task : swept) {
        if (!task.ok) {
            context.fail(fmt::format("{}: {}", task.label, task.error));
            continue;
        }
        try {
            const SkewSweep sweep = task.output.at("sweep").get<SkewSweep>();
            totals.skew_model_loads += task.output.at("model_loads").get<int>();
            totals.skew_transients += task.output.at("transients").get<int>();
            totals.skew_cache_hits += task.output.at("cache_hits").get<int>();

            // written single-input value and the shipped one of the same pin edge
            auto result = std::find_if(results.begin(), results.end(),
                                       [&](const CellResult& r) { return r.ok && r.name == sweep.cell; });
            if (result == results.end())
                throw std::runtime_error("the cell has no measured values to set the range beside");
            auto finding = std::find_if(result->findings.begin(), result->findings.end(), [&](const Finding& f) {
                return f.pin == sweep.pin && f.edge == sweep.edge;
            });
            if (finding == result->findings.end()) throw std::runtime_error("the pin edge has no written value");
            SkewSummary summary =
                summarize_sweep(sweep, grid.steps, finding->c_delay, finding->shipped, finding->shipped_attribute);
            summary.figure = is_skew_figure(context.kit.skew, sweep);

            // range into the patch pin, in the library's unit
            const double unit = context.shipped.capacitive_load_unit_farads;
            for (auto& pin : result->patch.pins) {
                if (pin.name != sweep.pin) continue;
                const std::pair<double, double> range{summary.range.least / unit, summary.range.greatest / unit};
                (sweep.edge == Edge::Rise ? pin.rise_capacitance_range : pin.fall_capacitance_range) = range;
            }
            summaries.push_back(summary);
        } catch (const std::exception& error) {
            context.fail(fmt::format("{}: {}", task.label, error.what()));
        }
    }
    return summaries;
}

// ---------------------------------------------------------------------------
// Independent check, from the candidate library as written
// ---------------------------------------------------------------------------
struct CheckOutcome {
    std::vector<CheckPoint> checked;
    std::set<std::string> failed;
};

CheckOutcome check_candidates(const Context& context, const std::vector<CellResult>& results,
                              const std::string& candidate_path, AuditTotals& totals)
{
    const Kit& kit = context.kit;
    const std::string& corner = context.corner.name;
    std::set<std::string> names;
    for (const auto& result : results)
        if (result.ok) names.insert(result.name);
    const LibertyLibrary written = read_liberty(candidate_path, names);

    // harness reruns without the cache, in the state of each written value
    CheckOutcome outcome;
    std::vector<CheckPoint> points;
    std::vector<Task> tasks;
    std::vector<std::string> task_cells;
    for (const auto& result : results) {
        if (!result.ok) continue;
        const LibertyCell& cell = context.shipped.cell(result.name);
        const KitCell& kit_cell = context.kit_cell(result.name);
        std::vector<Measurement> plan;
        for (const auto& finding : result.findings) {
            CheckPoint point;
            point.kit = kit.name;
            point.corner = corner;
            point.cell = result.name;
            point.pin = finding.pin;
            point.state = finding.state;
            point.edge = finding.edge;
            point.written = edge_capacitance(written, result.name, finding.pin, finding.edge);
            point.c_slew = finding.c_slew;
            points.push_back(point);
            plan.push_back({finding.pin, finding.edge,
                            state_from_text(cell, kit_cell, finding.pin, finding.edge, finding.state)});
        }
        for (auto& measurements : split_jobs(cell, plan)) {
            Job job;
            job.setup = context.setup_of(result.name);
            job.label = fmt::format("{} {} {}{} check", kit.name, corner, result.name,
                                    cell.ff.present ? " " + measurements.front().pin : "");
            job.measurements = std::move(measurements);
            task_cells.push_back(result.name);
            tasks.push_back({job.label, job.measurements.size(),
                             [job](const std::string& folder) { return measure_job(job, folder); }});
        }
    }
    const auto reruns = run_tasks(tasks, context.workers, context.run_root);

    auto point_of = [&](const std::string& cell, const std::string& pin, Edge edge) {
        auto found = std::find_if(points.begin(), points.end(), [&](const CheckPoint& p) {
            return p.cell == cell && p.pin == pin && p.edge == edge;
        });
        if (found == points.end())
            throw std::runtime_error(fmt::format("{} {} {}: no check point", cell, pin, edge_name(edge)));
        return found;
    };

    for (size_t k = 0; k < reruns.size(); ++k) {
        const JobResult job = job_result(reruns[k]);
        totals.check_model_loads += job.model_loads;
        totals.check_transients += job.transients;
        if (!job.ok) {
            context.fail(fmt::format("{}: {}", reruns[k].label, job.error));
            outcome.failed.insert(task_cells[k]);
            continue;
        }
        for (const auto& record : job.records) {
            auto point = point_of(record.cell, record.pin, record.edge);
            try {
                check_direction(record);
                if (!record.verified) throw std::runtime_error("state not verified: " + record.verify_message);
                point->driver_delay = record.driver_delay;
            } catch (const std::exception& error) {
                context.fail(fmt::format("{}: {}", reruns[k].label, error.what()));
                outcome.failed.insert(task_cells[k]);
            }
        }
    }

    // reference searches in one circuit for the whole kit corner
    std::vector<CheckPoint> targets;
    for (const auto& point : points)
        if (!outcome.failed.count(point.cell)) targets.push_back(point);
    const HarnessSetup reference_setup = context.setup_of(*names.begin());
    const std::string reference_deck = fs::absolute(context.paths.reference_deck()).string();
    const HarnessTiming timing = context.timing;
    Task reference_task;
    reference_task.label = fmt::format("{} {} reference", kit.name, corner);
    reference_task.work = [&, targets](const std::string& folder) {
        const Reference reference(reference_setup, reference_deck, timing);
        Session& session = Session::instance();
        session.start(folder);
        reference.load(session);
        nlohmann::json out = nlohmann::json::array();
        for (const auto& target : targets) {
            nlohmann::json entry = {{"cell", target.cell}, {"pin", target.pin}, {"edge", edge_name(target.edge)}};
            try {
                const SearchResult found = search_capacitance(
                    [&](double c) { return reference.delay(session, target.edge, c); }, target.driver_delay,
                    target.written);
                entry["capacitance"] = found.capacitance;
                entry["delay"] = found.delay;
                entry["runs"] = found.runs;
            } catch (const std::exception& error) {
                entry["error"] = error.what();
            }
            out.push_back(entry);
        }
        return nlohmann::json{{"points", out}, {"model_loads", session.model_loads()},
                              {"transients", session.transients()}};
    };
    const auto reference_result = run_tasks({reference_task}, 1, context.run_root).front();
    if (!reference_result.ok) throw std::runtime_error(reference_result.label + ": " + reference_result.error);
    totals.check_model_loads += reference_result.output.at("model_loads").get<int>();
    totals.check_transients += reference_result.output.at("transients").get<int>();

    for (const auto& entry : reference_result.output.at("points")) {
        auto point = point_of(entry.at("cell"), entry.at("pin"), parse_edge(entry.at("edge")));
        if (entry.contains("error")) {
            context.fail(fmt::format("{} {} {} {}: reference search: {}", kit.name, point->cell, point->pin,
                                     edge_name(point->edge), entry.at("error").get<std::string>()));
            outcome.failed.insert(point->cell);
            continue;
        }
        point->reference = entry.at("capacitance").get<double>();
        point->reference_delay = entry.at("delay").get<double>();
        point->runs = entry.at("runs").get<int>();
        point->agrees = check_agrees(point->written, point->reference);
        outcome.checked.push_back(*point);
    }
    return outcome;
}

// ---------------------------------------------------------------------------
// Pending rows leave cells out of the delivered library
// ---------------------------------------------------------------------------
struct Delivery {
    std::vector<PatchCell> cells;
    std::vector<Finding> findings;
    std::vector<StateRow> states;
    std::vector<CheckPoint> points;
};

Delivery deliver(const Context& context, const std::vector<CellResult>& results, const CheckOutcome& outcome,
                 const std::vector<PendingRow>& pending)
{
    const Kit& kit = context.kit;
    Delivery delivery;
    for (const auto& result : results) {
        if (!result.ok || outcome.failed.count(result.name)) continue;
        const std::string key = left_out_key(kit, result.name, context.corner.name);

        std::vector<CheckPoint> cell_points;
        std::string misses;
        for (const auto& point : outcome.checked) {
            if (point.cell != result.name) continue;
            cell_points.push_back(point);
            if (!point.agrees)
                misses += fmt::format("{}{} {} {:+.1f} %", misses.empty() ? "" : ", ", point.pin,
                                      edge_name(point.edge), 100 * point.difference() / point.reference);
        }

        switch (judge_cell(cell_points, listed(pending, key))) {
        case CellVerdict::UnlistedMiss:
            for (const auto& point : cell_points)
                if (!point.agrees)
                    context.fail(fmt::format("{} {} {} {} misses the independent check: written {:.3f} fF, "
                                             "reference {:.3f} fF ({:+.1f} %), and the cell is not listed as {}",
                                             kit.name, result.name, point.pin, edge_name(point.edge),
                                             point.written * 1e15, point.reference * 1e15,
                                             100 * point.difference() / point.reference, key));
            continue;
        case CellVerdict::ListedPass:
            context.fail(fmt::format("{} {} passes the independent check, so the row {} must be removed", kit.name,
                                     result.name, key));
            continue;
        case CellVerdict::LeftOut:
            std::cerr << fmt::format("note: {} left out as listed ({})\n", result.name, misses);
            continue;
        case CellVerdict::Written:
            break;
        }
        delivery.cells.push_back(result.patch);
        delivery.findings.insert(delivery.findings.end(), result.findings.begin(), result.findings.end());
        delivery.states.insert(delivery.states.end(), result.states.begin(), result.states.end());
        delivery.points.insert(delivery.points.end(), cell_points.begin(), cell_points.end());
    }
    if (delivery.findings.empty())
        throw std::runtime_error(fmt::format("{} {}: no pin edge is written", kit.name, context.corner.name));
    return delivery;
}

// ---------------------------------------------------------------------------
// Outputs
// ---------------------------------------------------------------------------
void write_outputs(const Context& context, const Delivery& delivery, const std::vector<CheckPoint>& checked,
                   const std::vector<SkewSummary>& skews, const PatchHeader& header, const Medians& medians,
                   bool write_library, const std::string& left_out_row)
{
    const Kit& kit = context.kit;
    const std::string& corner = context.corner.name;
    const fs::path report = context.paths.report(kit.name, corner);
    const std::string generator = "Generated by: " + context.command + "\n";

    std::ostringstream text, csv;
    text << generator << fmt::format("TACT findings, {} ({}) at {}\n\n", kit.library, kit.name, corner);
    std::vector<CounterpartRow> counterparts;
    for (const auto& cell : delivery.cells)
        for (const auto& counterpart : context.counterparts)
            if (counterpart.cell == cell.name)
                counterparts.push_back(counterpart_row(counterpart, context.other_library));
    write_findings_text(text, delivery.findings, medians, slew_medians(delivery.findings), counterparts);
    if (!left_out_row.empty())
        text << fmt::format("\nThe kit median misses the limit of {:g} %, so this corner is left out of the written\n"
                            "libraries while signoff/pending lists it as {}.\n",
                            kit.kit_median_limit_pct, left_out_row);
    write_state_table(text, delivery.states);
    write_skew_text(text, skews);
    write_findings_csv(csv, delivery.findings);
    write_file(report / "findings.txt", text.str());
    write_file(report / "findings.csv", csv.str());
    write_file(report / "findings.json", nlohmann::json(delivery.findings).dump(1));

    // skew curves, rewritten or removed with every audit of the corner
    std::vector<SkewSweep> sweeps;
    for (const auto& summary : skews) sweeps.push_back(summary.sweep);
    if (skews.empty()) {
        fs::remove(report / "skew.csv");
        fs::remove(report / "skew.json");
    } else {
        std::ostringstream skew_csv;
        write_skew_csv(skew_csv, skews);
        write_file(report / "skew.csv", skew_csv.str());
        write_file(report / "skew.json", nlohmann::json(sweeps).dump(1));
    }
    std::cout << text.str() << "\n";

    std::vector<double> errors;
    for (const auto& finding : delivery.findings) errors.push_back(finding.error);
    const auto bins = error_histogram(errors);
    std::ostringstream histogram_text, histogram_csv;
    write_histogram_text(histogram_text, bins,
                         fmt::format("Error of {} pin edges, {} at {}, 2.5 % bins",
                                     write_library ? "written" : "measured", kit.library, corner));
    write_histogram_csv(histogram_csv, bins);
    write_file(report / "histogram.txt", histogram_text.str());
    write_file(report / "histogram.csv", histogram_csv.str());
    std::cout << histogram_text.str() << "\n";

    std::ostringstream check_text;
    check_text << generator << fmt::format("TACT independent check, {} ({}) at {}\n\n", kit.library, kit.name, corner);
    write_check_text(check_text, checked);
    write_slew_summary(check_text, summarize_slew_check(delivery.points));
    write_file(report / "check.txt", check_text.str());
    write_file(report / "check.json", nlohmann::json(delivery.points).dump(1));
    std::cout << check_text.str() << "\n";

    // a corner left out keeps its candidate library only
    const fs::path library = context.paths.library(kit.name, corner);
    if (write_library)
        write_patch_liberty(library.string(), header, delivery.cells);
    else
        fs::remove(library);
}

}  // namespace

// ---------------------------------------------------------------------------
// Kit median of the corner
// ---------------------------------------------------------------------------
std::string corner_key(const Kit& kit, const std::string& corner)
{
    return fmt::format("tact:corner:{}/{}", kit.name, corner);
}

CornerVerdict judge_corner(double median_pct, double limit_pct, bool whole_kit, bool listed_left_out)
{
    if (!(median_pct >= 0)) throw std::runtime_error(fmt::format("kit median of {} % is not a figure", median_pct));
    if (!whole_kit) return listed_left_out ? CornerVerdict::LeftOut : CornerVerdict::NotJudged;
    const bool misses = median_pct > limit_pct;
    if (misses) return listed_left_out ? CornerVerdict::LeftOut : CornerVerdict::UnlistedMiss;
    return listed_left_out ? CornerVerdict::ListedPass : CornerVerdict::Delivered;
}

// ---------------------------------------------------------------------------
// Audit
// ---------------------------------------------------------------------------
void audit_kit_corner(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                      const std::vector<std::string>& only_cells, int workers,
                      const std::vector<PendingRow>& pending, AuditTotals& totals, SkewScope skew_scope)
{
    std::cerr << fmt::format("== {} {}\n", kit.name, corner.name);

    // kit description, shipped Liberty and netlists
    const std::vector<KitCell> cells = select_cells(kit, only_cells);
    std::set<std::string> wanted = {kit.driver_cell};
    for (const auto& cell : cells) wanted.insert(cell.name);
    const LibertyLibrary shipped = read_liberty(corner.liberty, wanted);
    const std::string harness_deck = fs::absolute(paths.harness_deck()).string();

    Context context{paths, kit, corner, shipped, {}, harness_deck, {}, (paths.build / "run").string(),
                    workers, {}, {}, {}, {}, {}};

    // counterparts, matched before any measurement
    const Kit other_kit = load_counterpart_kit(kit);
    const LibertyLibrary other = read_liberty(other_kit.corners.front().liberty);
    context.counterparts = match_counterparts(kit, cells, shipped, other_kit, other);
    context.other_library = other_kit.library;

    context.netlists = prepare_netlists(kit, std::vector<std::string>(wanted.begin(), wanted.end()),
                                        (paths.build / "netlist").string(), paths.root.string());
    context.timing = read_harness_timing(read_text_file(harness_deck), harness_deck);
    context.ngspice_version = probe_ngspice_version(context.run_root);
    context.command = fmt::format("tact audit --kit {} --corner {}", kit.name, corner.name);
    for (const auto& cell : only_cells) context.command += " --cell " + cell;
    context.skew_scope = skew_scope;
    if (skew_scope == SkewScope::Figure) context.command += " --skew figure";
    context.fail = [&](const std::string& message) {
        std::cerr << "error: " << message << "\n";
        ++totals.failures;
    };

    // measurement and analysis
    const auto measure_start = std::chrono::steady_clock::now();
    std::vector<CellResult> results = measure_cells(context, cells, totals);
    totals.measure_seconds += seconds_since(measure_start);
    for (const auto& problem : judge_holding_misses(kit, corner.name, results, pending)) context.fail(problem);

    // simultaneous switching, whose ranges join the patch pins
    const auto skew_start = std::chrono::steady_clock::now();
    const std::vector<SkewSummary> skews = sweep_skews(context, cells, results, totals);
    totals.skew_seconds += seconds_since(skew_start);

    // candidate library of every measured cell
    PatchHeader header;
    header.library_name = fmt::format("tact_{}_{}", kit.name, corner.name);
    header.generator_command = context.command;
    header.shipped = &shipped;
    header.corner = corner.name;
    // a cell that the library cannot hold fails alone, and the others go on
    std::vector<PatchCell> candidates;
    for (auto& result : results) {
        if (!result.ok) continue;
        try {
            check_patch_cell(result.patch);
            candidates.push_back(result.patch);
        } catch (const PatchLibraryError& error) {
            context.fail(fmt::format("{} {}: {}", kit.name, corner.name, error.what()));
            result.ok = false;
        }
    }
    if (candidates.empty()) throw std::runtime_error(fmt::format("{} {}: no cell was measured", kit.name, corner.name));
    const fs::path candidate_path = paths.candidate(kit.name, corner.name);
    write_patch_liberty(candidate_path.string(), header, candidates);

    // check, delivery and outputs
    const auto check_start = std::chrono::steady_clock::now();
    const CheckOutcome outcome = check_candidates(context, results, candidate_path.string(), totals);
    totals.check_seconds += seconds_since(check_start);
    const Delivery delivery = deliver(context, results, outcome, pending);

    // The kit median is the kit's only over every cell of the kit description,
    // so an audit of some cells leaves the corner's row to a full audit.
    const Medians medians = kit_medians(delivery.findings);
    const std::string key = corner_key(kit, corner.name);
    const bool listed = std::any_of(pending.begin(), pending.end(), [&](const PendingRow& row) {
        return row.key == key && row.reason.rfind("left out:", 0) == 0;
    });
    const double median = 100 * medians.overall;
    const std::string figure =
        fmt::format("{} {}: kit median {:.2f} % over {} pin edges against the limit of {:g} % (C_slew median {:.2f} %, "
                    "reported)", kit.name, corner.name, median, medians.count, kit.kit_median_limit_pct,
                    100 * slew_medians(delivery.findings).overall);
    std::string left_out_row;
    bool write_library = true;
    switch (judge_corner(median, kit.kit_median_limit_pct, cells.size() == kit.cells.size(), listed)) {
    case CornerVerdict::Delivered:
        break;
    case CornerVerdict::NotJudged:
        std::cerr << fmt::format("note: {}, taken over some cells of {}, so it is not judged\n", figure,
                                 kit.source_file);
        break;
    case CornerVerdict::LeftOut:
        left_out_row = key;
        write_library = false;
        std::cerr << fmt::format("note: {}; the corner is left out of the written libraries as listed\n", figure);
        break;
    case CornerVerdict::UnlistedMiss:
        write_library = false;
        context.fail(fmt::format("{}, and the corner is not listed as {} with a reason starting with 'left out:'",
                                 figure, key));
        break;
    case CornerVerdict::ListedPass:
        context.fail(fmt::format("{}, which it meets, so the row {} must be removed", figure, key));
        break;
    }

    // The simultaneous switching gate binds where the corner's library is
    // written. A failed sweep has already failed the audit.
    std::optional<double> change;
    for (const auto& summary : skews)
        if (is_skew_figure(kit.skew, summary.sweep)) change = summary.zero_change_pct;
    if (change && !kit.skew.predicted.empty()) {
        const std::string miss = judge_skew_gate(kit.skew, change);
        if (!miss.empty() && write_library) context.fail(fmt::format("{} {}: {}", kit.name, corner.name, miss));
        if (!miss.empty() && !write_library)
            std::cerr << fmt::format("note: {} {}: {}; the corner's library is not written, so the gate does not "
                                     "bind\n", kit.name, corner.name, miss);
    }
    write_outputs(context, delivery, outcome.checked, skews, header, medians, write_library, left_out_row);
}

}  // namespace tact
