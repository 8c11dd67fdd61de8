// ---------------------------------------------------------------------------
// correlate.cpp
// Ring correlation of every kit corner, four ways
// ---------------------------------------------------------------------------
#include "ring/correlate.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "audit/pending.h"
#include "engine/netlist.h"
#include "engine/session.h"
#include "engine/worker.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "ring/chain.h"
#include "ring/drive.h"
#include "ring/timing.h"
#include "ring/timing_library.h"
#include "ring/transistor.h"

namespace fs = std::filesystem;

namespace tact {

namespace {

// ---------------------------------------------------------------------------
// Set-up of one kit corner
// ---------------------------------------------------------------------------
struct CornerWork {
    const Kit* kit = nullptr;
    const KitCorner* corner = nullptr;
    RingCapacitances capacitances;
    RingSetup setup;
    RingSetup timing_setup;   // the same circuit with decks/timing.sp
    fs::path sta_folder;
};

RingSetup ring_setup(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                     const std::map<std::string, Subckt>& netlists)
{
    const LibertyLibrary header = read_liberty(corner.liberty, {});
    RingSetup setup;
    setup.kit = &kit;
    setup.corner = &corner;
    setup.thresholds = header.thresholds;
    setup.slew_derate = read_slew_derate(corner.liberty);
    setup.variant = RingVariant::Audit;
    setup.netlists = netlists;
    setup.ring_template = fs::absolute(paths.root / "decks" / "ring.sp").string();
    setup.stage_template = fs::absolute(paths.root / "decks" / "ring_stage.sp").string();
    setup.path_template = fs::absolute(paths.root / "decks" / "path.sp").string();
    return setup;
}

// middle stage of an odd ring, counted from one
int middle_stage(const KitRing& ring) { return (ring.stages + 1) / 2; }

// ---------------------------------------------------------------------------
// Transistor-level runs, each in a fresh worker
// ---------------------------------------------------------------------------
// Way 1 of every ring of one kit corner, with the audit's netlists or a variant
nlohmann::json way1_task(const RingSetup& setup, const std::string& run_folder)
{
    const auto started = std::chrono::steady_clock::now();
    Session& session = Session::instance();
    session.start(run_folder);
    const RingRun run = run_rings(session, setup);

    nlohmann::json rings = nlohmann::json::array();
    for (const auto& ring : run.rings) {
        nlohmann::json entry = {{"ring", ring.ring}, {"period", ring.period}};
        for (Edge edge : {Edge::Rise, Edge::Fall})
            entry[edge_name(edge)] = {{"delay", ring.edge(edge).delay},
                                      {"input_transition", ring.edge(edge).input_transition},
                                      {"input_shape", ring.edge(edge).input_shape}};
        rings.push_back(entry);
    }
    return {{"rings", rings},
            {"model_loads", session.model_loads()},
            {"transients", session.transients()},
            {"seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()}};
}

// Ramp-driven stages of one kit corner. They run in a process of their own,
// because ngspice parses the models several times slower in a process that
// has already run the rings.
nlohmann::json stage_task(const RingSetup& setup, const std::vector<TableCase>& table,
                          const std::vector<WaveformCase>& waveform, const std::string& run_folder)
{
    const auto started = std::chrono::steady_clock::now();
    Session& session = Session::instance();
    session.start(run_folder);
    const StageRuns runs = run_stages(session, setup, table, waveform);
    if (runs.table.size() != table.size() || runs.waveform.size() != waveform.size())
        throw std::runtime_error(fmt::format("the stage runs returned {} and {} results for {} and {} cases",
                                             runs.table.size(), runs.waveform.size(), table.size(), waveform.size()));
    nlohmann::json table_delays = nlohmann::json::array(), waveform_delays = nlohmann::json::array();
    for (const auto& result : runs.table) table_delays.push_back(result.delay);
    for (const auto& result : runs.waveform) waveform_delays.push_back(result.delay);
    return {{"table", table_delays},
            {"waveform", waveform_delays},
            {"model_loads", session.model_loads()},
            {"transients", session.transients()},
            {"seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()}};
}

// Timing tables of the ring cells of one kit corner, one transient per grid point
nlohmann::json timing_task(const RingSetup& setup, const std::vector<TableCase>& cases, const std::string& run_folder)
{
    const auto started = std::chrono::steady_clock::now();
    Session& session = Session::instance();
    session.start(run_folder);
    const StageRuns runs = run_table_rounds(session, setup, cases, timing_slots(cases));
    if (runs.table.size() != cases.size())
        throw std::runtime_error(fmt::format("the timing run returned {} results for {} grid points",
                                             runs.table.size(), cases.size()));
    nlohmann::json delays = nlohmann::json::array(), transitions = nlohmann::json::array();
    for (const auto& result : runs.table) {
        delays.push_back(result.delay);
        transitions.push_back(result.output_transition);
    }
    return {{"delay", delays},
            {"transition", transitions},
            {"model_loads", session.model_loads()},
            {"transients", session.transients()},
            {"seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()}};
}

// Fanout-of-two path of one kit corner, both variants in one circuit
nlohmann::json path_task(const RingSetup& setup, const std::string& run_folder)
{
    const auto started = std::chrono::steady_clock::now();
    Session& session = Session::instance();
    session.start(run_folder);
    nlohmann::json entries = nlohmann::json::array();
    for (const PathResult& result : run_path(session, setup))
        entries.push_back({{"variant", path_variant_name(result.variant)},
                           {"launch", edge_name(result.launch)},
                           {"delay", result.delay},
                           {"input_transition", result.input_transition}});
    return {{"paths", entries},
            {"model_loads", session.model_loads()},
            {"transients", session.transients()},
            {"seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()}};
}

// Pins of a cell of TACT's library as the patch writer takes them
PatchCell patch_cell_of(const LibertyCell& cell)
{
    PatchCell patch;
    patch.name = cell.name;
    patch.area = cell.area;
    for (const auto& pin : cell.pins) {
        PatchPin out;
        out.name = pin.name;
        out.direction = pin.direction;
        out.function = pin.function;
        out.three_state = pin.three_state;
        out.capacitance = pin.capacitance;
        out.rise_capacitance = pin.rise_capacitance;
        out.fall_capacitance = pin.fall_capacitance;
        out.rise_capacitance_range = pin.rise_capacitance_range;
        out.fall_capacitance_range = pin.fall_capacitance_range;
        patch.pins.push_back(out);
    }
    return patch;
}

// Puts on each ring pin of `tact` (ring cells only) its range over the driver
// ramps beside the written value, as the timing library writes it, and
// returns the report rows
std::vector<DriveRow> add_drive_ranges(const Kit& kit, const std::string& corner, bool candidate, LibertyLibrary& tact,
                                       const std::map<std::string, std::map<Edge, std::vector<double>>>& values)
{
    std::vector<DriveRow> rows;
    const double unit = tact.capacitive_load_unit_farads;
    for (const auto& ring : kit.rings) {
        const auto cell = tact.cells.find(ring.cell);
        if (cell == tact.cells.end()) throw std::runtime_error(tact.path + ": no cell " + ring.cell);
        auto pin = std::find_if(cell->second.pins.begin(), cell->second.pins.end(),
                                [&](const LibertyPin& item) { return item.name == ring.input; });
        if (pin == cell->second.pins.end())
            throw std::runtime_error(tact.path + ": cell " + ring.cell + " has no pin " + ring.input);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const auto& written = edge == Edge::Rise ? pin->rise_capacitance : pin->fall_capacitance;
            if (!written)
                throw std::runtime_error(fmt::format("{}:{}: {} {} has no {}_capacitance", tact.path, pin->line,
                                                     ring.cell, ring.input, edge_name(edge)));
            const auto range = drive_range(*written * unit, values.at(ring.name).at(edge));
            (edge == Edge::Rise ? pin->rise_capacitance_range : pin->fall_capacitance_range) =
                std::make_pair(range.first / unit, range.second / unit);
            rows.push_back({kit.name, corner, ring.name, ring.cell, ring.input, edge_name(edge), candidate,
                            *written * unit, range.first, range.second});
        }
    }
    return rows;
}

// Grid of one ring arc: the shipped arc's, reaching down to the ring's own
// least input transition in way 1 and its own pin load
TimingGrid ring_grid(const Kit& kit, const KitRing& ring, const LibertyLibrary& shipped, const LibertyLibrary& tact,
                     const nlohmann::json& transistor, double slew_derate)
{
    const LibertyTiming& arc = shipped_ring_arc(shipped, ring);
    if (!arc.cell_rise)
        throw std::runtime_error(fmt::format("{}: the arc of {} from {} has no cell_rise", shipped.path, ring.cell,
                                             ring.input));
    double least_transition = 0;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const double transition =
            transistor.at(edge_name(edge)).at("input_transition").get<double>() / slew_derate;
        least_transition = least_transition > 0 ? std::min(least_transition, transition) : transition;
    }
    const LibertyPin* pin = tact.cell(ring.cell).pin(ring.input);
    if (!pin || !pin->rise_capacitance || !pin->fall_capacitance)
        throw std::runtime_error(fmt::format("{}: {} has no rise and fall capacitance on {}", tact.path, ring.cell,
                                             ring.input));
    const double least_load = std::min(*pin->rise_capacitance, *pin->fall_capacitance) * tact.capacitive_load_unit_farads;
    return timing_grid(*arc.cell_rise, time_unit_seconds(shipped.time_unit), shipped.capacitive_load_unit_farads,
                       least_transition, least_load, kit.timing);
}

const nlohmann::json& ring_entry(const nlohmann::json& output, const std::string& ring, const std::string& label)
{
    for (const auto& entry : output.at("rings"))
        if (entry.at("ring").get<std::string>() == ring) return entry;
    throw std::runtime_error(fmt::format("{}: no result of ring {}", label, ring));
}

template <typename List>
const ChainResult& chain_of(const List& list, const std::string& ring, const std::string& label)
{
    for (const auto& entry : list)
        if (entry.ring == ring) return entry;
    throw std::runtime_error(fmt::format("{}: OpenSTA gave no result of ring {}", label, ring));
}

std::string ring_command(const RingOptions& options)
{
    std::string command = "tact ring";
    for (const auto& kit : options.kits) command += " --kit " + kit;
    for (const auto& corner : options.corners) command += " --corner " + corner;
    if (options.measured) command += " --measured " + *options.measured;
    return command;
}

void write_file(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    if (!(out << text)) throw std::runtime_error("cannot write " + path.string());
}

}  // namespace

// ---------------------------------------------------------------------------
// Capacitances
// ---------------------------------------------------------------------------
RingCapacitances ring_capacitances(const AuditPaths& paths, const Kit& kit, const KitCorner& corner)
{
    std::set<std::string> cells;
    for (const auto& ring : kit.rings) cells.insert(ring.cell);

    auto holds_every_ring_cell = [&](const fs::path& path) {
        const LibertyLibrary library = read_liberty(path.string());
        for (const auto& cell : cells)
            if (!library.cells.count(cell)) return false;
        return true;
    };

    const fs::path written = fs::absolute(paths.library(kit.name, corner.name));
    if (fs::is_regular_file(written) && holds_every_ring_cell(written)) return {written.string(), false};
    const fs::path candidate = fs::absolute(paths.candidate(kit.name, corner.name));
    if (fs::is_regular_file(candidate)) {
        if (!holds_every_ring_cell(candidate))
            throw std::runtime_error(fmt::format("{}: lacks a ring cell of {}, so the rings at {} have no TACT "
                                                 "capacitance (the ring cells are never cut from an audit)",
                                                 candidate.string(), kit.source_file, corner.name));
        return {candidate.string(), true};
    }
    throw std::runtime_error(fmt::format("{} {}: no TACT library at {} or {}; run tact audit at this corner first",
                                         kit.name, corner.name, written.string(), candidate.string()));
}

// ---------------------------------------------------------------------------
// Correlation
// ---------------------------------------------------------------------------
int correlate_rings(const AuditPaths& paths, const RingOptions& options)
{
    const std::string command = ring_command(options);
    std::vector<std::string> kit_names = options.kits;
    if (kit_names.empty()) kit_names = {"sky130hd", "sg13g2"};
    std::vector<std::string> corner_names = options.corners;
    if (corner_names.empty()) corner_names = {"all"};
    const std::string run_root = (paths.build / "run" / "ring").string();

    // kits, corners and capacitances, checked before any run
    std::vector<Kit> kits;
    kits.reserve(kit_names.size());
    for (const auto& name : kit_names) {
        kits.push_back(load_kit_by_name(paths.kits().string(), name));
        if (kits.back().rings.empty())
            throw std::runtime_error(fmt::format("{}: the kit has no [[ring]]", kits.back().source_file));
    }
    std::optional<MeasuredFile> measured;
    if (options.measured) measured = read_measured(*options.measured);

    // one way-1 run per ring, with the audit's netlists and the schematic
    // netlist, and one of both rings with the discrete-bin models
    struct Way1Run {
        size_t work;
        RingSetup setup;
    };
    std::vector<CornerWork> works;
    std::vector<Way1Run> runs;
    for (const Kit& kit : kits) {
        const auto netlists =
            prepare_netlists(kit, ring_cells(kit), (paths.build / "netlist").string(), paths.root.string());
        std::map<std::string, Subckt> schematic;
        if (!kit.ring_variants.schematic.empty()) schematic = schematic_netlists(kit);

        for (const KitCorner* corner : select_corners(kit, corner_names)) {
            CornerWork work;
            work.kit = &kit;
            work.corner = corner;
            work.capacitances = ring_capacitances(paths, kit, *corner);
            work.setup = ring_setup(paths, kit, *corner, netlists);
            work.timing_setup = work.setup;
            work.timing_setup.stage_template = fs::absolute(paths.root / "decks" / "timing.sp").string();
            work.timing_setup.waveform = kit.timing.waveform;
            work.sta_folder = fs::absolute(paths.build / "sta" / kit.name / corner->name);
            works.push_back(work);
            const size_t index = works.size() - 1;

            for (const auto& ring : kit.rings) {
                Way1Run run{index, work.setup};
                run.setup.only_ring = ring.name;
                runs.push_back(run);
                if (!schematic.empty()) {
                    run.setup.variant = RingVariant::Schematic;
                    run.setup.netlists = schematic;
                    runs.push_back(run);
                }
            }
            if (!kit.ring_variants.discrete_models.empty()) {
                Way1Run run{index, work.setup};
                run.setup.variant = RingVariant::DiscreteModels;
                runs.push_back(run);
            }
        }
    }

    // each ring input pin at every driver ramp of the corner's driver table,
    // in its sensitizing states, which alone set the written value, beside way 1
    struct DriveJob {
        size_t work;
        const KitRing* ring;
        size_t ramp;
        Job job;
    };
    std::vector<std::unique_ptr<CellSetups>> cell_setups;
    std::vector<std::vector<double>> drive_ramps_of(works.size());
    std::vector<DriveJob> drive_jobs;
    const std::string ngspice_version = works.empty() ? "" : probe_ngspice_version(run_root);
    for (size_t k = 0; k < works.size(); ++k) {
        const CornerWork& work = works[k];
        const std::vector<std::string> cells = ring_cells(*work.kit);
        cell_setups.push_back(std::make_unique<CellSetups>(prepare_cells(paths, *work.kit, *work.corner, cells)));
        const CellSetups& setups = *cell_setups.back();
        drive_ramps_of[k] = drive_ramps(*work.kit, setups.shipped, work.setup.slew_derate);
        for (const auto& ring : work.kit->rings) {
            const KitCell* kit_cell = nullptr;
            for (const auto& cell : setups.cells)
                if (cell.name == ring.cell) kit_cell = &cell;
            if (!kit_cell) throw std::runtime_error(fmt::format("{}: ring cell {} is not audited", work.kit->source_file,
                                                                ring.cell));
            std::vector<Measurement> measurements;
            for (auto& measurement : plan_measurements(setups.shipped.cell(ring.cell), kit_cell->ties))
                if (measurement.pin == ring.input &&
                    state_class(measurement.state, measurement.edge) == StateClass::Sensitizing)
                    measurements.push_back(measurement);
            for (size_t r = 0; r < drive_ramps_of[k].size(); ++r) {
                Job job;
                job.setup = setups.setup_of(*work.kit, *work.corner, ring.cell);
                job.setup.ramp = drive_ramps_of[k][r];
                job.measurements = measurements;
                job.label = fmt::format("{} {} {} {} at a {:.4g} ns ramp", work.kit->name, work.corner->name, ring.cell,
                                        ring.input, job.setup.ramp * 1e9);
                job.cache_folder = fs::absolute(paths.cache()).string();
                job.ngspice_version = ngspice_version;
                job.file_digests = circuit_file_digests(job.setup);
                drive_jobs.push_back({k, &ring, r, job});
            }
        }
    }

    int failures = 0, model_loads = 0, transients = 0;
    double seconds = 0;
    auto collect = [&](const TaskResult& result) {
        if (!result.ok) {
            std::cerr << "error: " << result.label << ": " << result.error << "\n";
            ++failures;
            return false;
        }
        model_loads += result.output.at("model_loads").get<int>();
        transients += result.output.at("transients").get<int>();
        seconds += result.output.at("seconds").get<double>();
        std::cerr << fmt::format("{}: {:.1f} s\n", result.label, result.output.at("seconds").get<double>());
        return true;
    };

    // way 1 and its variants; the discrete-bin models load slowest
    std::vector<Task> tasks;
    for (const auto& run : runs) {
        const RingSetup* setup = &run.setup;
        const CornerWork& work = works[run.work];
        const size_t size = run.setup.variant == RingVariant::DiscreteModels ? 3
                            : run.setup.only_ring == work.kit->rings.back().name ? 2 : 1;
        tasks.push_back({fmt::format("{} {} ring {}, {}", work.kit->name, work.corner->name,
                                     run.setup.only_ring.empty() ? "all" : run.setup.only_ring,
                                     variant_name(run.setup.variant)),
                         size, [setup](const std::string& folder) { return way1_task(*setup, folder); }});
    }
    for (const auto& drive : drive_jobs) {
        const Job* job = &drive.job;
        tasks.push_back({job->label, job->measurements.size(),
                         [job](const std::string& folder) { return measure_job(*job, folder); }});
    }
    auto phase_start = std::chrono::steady_clock::now();
    auto phase_seconds = [&] {
        const auto now = std::chrono::steady_clock::now();
        const double seconds = std::chrono::duration<double>(now - phase_start).count();
        phase_start = now;
        return seconds;
    };
    const auto way1_results = run_tasks(tasks, options.workers, run_root);
    const double way1_phase = phase_seconds();

    // way-1 entries per kit corner and variant
    std::vector<std::map<RingVariant, nlohmann::json>> way1(works.size());
    std::vector<bool> way1_ok(works.size(), true);

    // ring pin values at every driver ramp, by corner, ring and edge
    std::vector<std::map<std::string, std::map<Edge, std::vector<double>>>> drive_values(works.size());
    for (size_t n = 0; n < drive_jobs.size(); ++n) {
        const DriveJob& drive = drive_jobs[n];
        const JobResult job = job_result(way1_results[runs.size() + n]);
        model_loads += job.model_loads;
        transients += job.transients;
        seconds += job.seconds;
        try {
            if (!job.ok) throw std::runtime_error(job.error);
            for (Edge edge : {Edge::Rise, Edge::Fall})
                drive_values[drive.work][drive.ring->name][edge].push_back(
                    drive_value(job.records, drive.ring->input, edge));
        } catch (const std::exception& error) {
            std::cerr << "error: " << drive.job.label << ": " << error.what() << "\n";
            ++failures;
            way1_ok[drive.work] = false;
        }
    }
    for (size_t n = 0; n < runs.size(); ++n) {
        if (!collect(way1_results[n])) {
            way1_ok[runs[n].work] = false;
            continue;
        }
        auto& list = way1[runs[n].work][runs[n].setup.variant];
        if (list.is_null()) list = nlohmann::json{{"rings", nlohmann::json::array()}};
        for (const auto& entry : way1_results[n].output.at("rings")) list["rings"].push_back(entry);
    }

    // ways 2 and 3, then the ramp-driven stages at the chain's and the ring's operating points
    std::vector<std::vector<ChainResult>> way2(works.size()), way3(works.size());
    std::vector<std::vector<TableCase>> table(works.size()), timing_cases_of(works.size());
    std::vector<std::vector<WaveformCase>> waveform(works.size());
    std::vector<std::map<std::string, TimingGrid>> grids(works.size());
    std::vector<LibertyLibrary> shipped_rings(works.size()), tact_rings(works.size());   // ring cells only
    std::vector<DriveRow> drive_rows;
    tasks.clear();
    std::vector<size_t> staged;
    for (size_t k = 0; k < works.size(); ++k) {
        const CornerWork& work = works[k];
        if (!way1_ok[k]) continue;
        const std::string label = fmt::format("{} {} rings", work.kit->name, work.corner->name);
        try {
            // ring cells of both libraries, TACT's ring pins with their ranges
            std::set<std::string> cells;
            for (const auto& ring : work.kit->rings) cells.insert(ring.cell);
            shipped_rings[k] = read_liberty(work.corner->liberty, cells);
            tact_rings[k] = read_liberty(work.capacitances.path, cells);
            for (const auto& row : add_drive_ranges(*work.kit, work.corner->name, work.capacitances.candidate,
                                                    tact_rings[k], drive_values[k]))
                drive_rows.push_back(row);
            const LibertyLibrary& shipped = shipped_rings[k];
            const LibertyLibrary& tact = tact_rings[k];

            // way 3 loads each ring pin as OpenSTA's max analysis loads it from
            // the timing library, at the top of its range
            fs::create_directories(work.sta_folder);
            way2[k] = run_chains_shipped(*work.kit, work.corner->name, work.sta_folder);
            write_load_scripts(*work.kit, *work.corner, shipped, tact,
                               work.capacitances.path + " with the ring pins' ranges of the timing library",
                               work.sta_folder, command);
            way3[k] = run_chains_tact(*work.kit, work.corner->name, work.sta_folder);
            for (const auto& ring : work.kit->rings) {
                const ChainResult& chain = chain_of(way3[k], ring.name, label);
                const auto& transistor = ring_entry(way1[k].at(RingVariant::Audit), ring.name, label);
                for (Edge edge : {Edge::Rise, Edge::Fall}) {
                    const ChainStage& stage = chain.stage(middle_stage(ring), edge);
                    table[k].push_back({ring.name, edge, stage.input_transition_ps * 1e-12, stage.load_ff * 1e-15});
                    waveform[k].push_back(
                        {ring.name, edge, transistor.at(edge_name(edge)).at("input_transition").get<double>()});
                }
            }

            // grid points of the ring cells' tables, one transient each
            for (const auto& ring : work.kit->rings) {
                const TimingGrid grid = ring_grid(*work.kit, ring, shipped, tact, ring_entry(way1[k].at(RingVariant::Audit),
                                                  ring.name, label), work.setup.slew_derate);
                grids[k][ring.name] = grid;
                for (const auto& item : timing_cases(ring, grid)) timing_cases_of[k].push_back(item);
            }
        } catch (const std::exception& error) {
            std::cerr << "error: " << label << ": " << error.what() << "\n";
            ++failures;
            continue;
        }
        const RingSetup* setup = &work.setup;
        const auto* table_cases = &table[k];
        const auto* waveform_cases = &waveform[k];
        tasks.push_back({label + ", ramp-driven stages", 1, [setup, table_cases, waveform_cases](const std::string& folder) {
                             return stage_task(*setup, *table_cases, *waveform_cases, folder);
                         }});
        staged.push_back(k);
    }

    // timing tables after the stage runs in the same batch, largest first
    const size_t stage_tasks = tasks.size();
    for (size_t n = 0; n < stage_tasks; ++n) {
        const size_t k = staged[n];
        const RingSetup* setup = &works[k].timing_setup;
        const auto* cases = &timing_cases_of[k];
        tasks.push_back({fmt::format("{} {} rings, timing tables", works[k].kit->name, works[k].corner->name),
                         cases->size() / 10 + 2,
                         [setup, cases](const std::string& folder) { return timing_task(*setup, *cases, folder); }});
    }
    // the fanout-of-two path of each corner whose kit has one
    std::vector<size_t> path_task_of(staged.size(), 0);
    for (size_t n = 0; n < stage_tasks; ++n) {
        const CornerWork& work = works[staged[n]];
        if (work.kit->timing.path.empty()) continue;
        const RingSetup* setup = &work.setup;
        path_task_of[n] = tasks.size();
        tasks.push_back({fmt::format("{} {} path", work.kit->name, work.corner->name), 1,
                         [setup](const std::string& folder) { return path_task(*setup, folder); }});
    }
    const auto batch = run_tasks(tasks, options.workers, run_root);
    const double stage_phase = phase_seconds();
    double timing_worker_seconds = 0;
    for (size_t n = stage_tasks; n < 2 * stage_tasks; ++n)
        if (batch[n].ok) timing_worker_seconds += batch[n].output.at("seconds").get<double>();
    const std::vector<TaskResult> stage_results(batch.begin(), batch.begin() + stage_tasks);
    const std::vector<TaskResult> timing_results(batch.begin() + stage_tasks, batch.begin() + 2 * stage_tasks);

    // rows in kit, corner and ring order
    std::vector<std::vector<RingRow>> corner_rows(works.size());
    for (size_t n = 0; n < staged.size(); ++n) {
        const size_t k = staged[n];
        const CornerWork& work = works[k];
        if (!collect(stage_results[n])) continue;
        const auto& delays = stage_results[n].output;
        const std::string label = fmt::format("{} {} rings", work.kit->name, work.corner->name);
        size_t index = 0;
        for (const auto& ring : work.kit->rings) {
            const ChainResult& shipped = chain_of(way2[k], ring.name, label);
            const ChainResult& chain = chain_of(way3[k], ring.name, label);
            const auto& transistor = ring_entry(way1[k].at(RingVariant::Audit), ring.name, label);

            RingRow row;
            row.kit = work.kit->name;
            row.library = work.kit->library;
            row.corner = work.corner->name;
            row.ring = ring.name;
            row.cell = ring.cell;
            row.stages = ring.stages;
            row.candidate = work.capacitances.candidate;
            row.way1 = transistor.at("period").get<double>();
            row.way2 = shipped.period_ps * 1e-12;
            row.way3 = chain.period_ps * 1e-12;
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                const ChainStage& stage = chain.stage(middle_stage(ring), edge);
                StageGaps& gaps = edge == Edge::Rise ? row.rise : row.fall;
                gaps.chain_transition = stage.input_transition_ps * 1e-12;
                gaps.chain_load = stage.load_ff * 1e-15;
                gaps.table_delay = stage.delay_ps * 1e-12;
                gaps.ramp_delay = delays.at("table").at(index).get<double>();
                gaps.ring_transition = transistor.at(edge_name(edge)).at("input_transition").get<double>();
                gaps.ring_delay = transistor.at(edge_name(edge)).at("delay").get<double>();
                gaps.waveform_delay = delays.at("waveform").at(index).get<double>();
                gaps.ring_shape = transistor.at(edge_name(edge)).at("input_shape").get<std::vector<double>>();
                ++index;
            }
            corner_rows[k].push_back(row);
        }
    }

    // variant periods
    for (size_t k = 0; k < works.size(); ++k)
        for (auto& row : corner_rows[k])
            for (RingVariant variant : {RingVariant::Schematic, RingVariant::DiscreteModels}) {
                if (!way1[k].count(variant)) continue;
                const double period =
                    ring_entry(way1[k].at(variant), row.ring, variant_name(variant)).at("period").get<double>();
                (variant == RingVariant::Schematic ? row.schematic : row.discrete) = period;
            }
    // The kit's input edge of the timing tables is the inverter ring's own at
    // the first corner of the kit description, within 0.02 slew-threshold
    // times at every share, or the committed points are out of date.
    for (const Kit& kit : kits) {
        if (kit.timing.waveform.empty()) continue;
        const std::string& first = kit.corners.front().name;
        const RingRow* inverter = nullptr;
        for (const auto& list : corner_rows)
            for (const auto& row : list)
                if (row.kit == kit.name && row.corner == first && row.cell == kit.driver_cell) inverter = &row;
        if (!inverter) {
            std::cerr << fmt::format("note: {} [timing] waveform is not compared with the inverter ring's edge, because "
                                     "{} is not in this run\n", kit.source_file, first);
            continue;
        }
        const auto fresh = normalised_edge(inverter->rise.ring_shape, inverter->fall.ring_shape);
        double worst = fresh.size() == kit.timing.waveform.size() ? 0.0 : INFINITY;
        for (size_t k = 0; std::isfinite(worst) && k < fresh.size(); ++k) {
            if (std::fabs(fresh[k].second - kit.timing.waveform[k].second) > 1e-9) worst = INFINITY;
            else worst = std::max(worst, std::fabs(fresh[k].first - kit.timing.waveform[k].first));
        }
        if (worst <= 0.02) continue;
        std::string points;
        for (const auto& [time, share] : fresh)
            points += fmt::format("{}[{:.3f}, {:g}]", points.empty() ? "" : ", ", time, share);
        std::cerr << fmt::format("error: {}: [timing] waveform differs from the {} ring's own edge at {} by {:.3f} "
                                 "slew-threshold times; the edge of this run is\nwaveform = [{}]\n",
                                 kit.source_file, inverter->ring, first, worst, points);
        ++failures;
    }

    // way 4 on the ring cells' timing library, the ring gate, the path and the libraries
    const auto pending = read_pending(paths.pending().string());
    int gate_failures = 0;
    std::vector<PathRow> path_rows;
    for (size_t n = 0; n < staged.size(); ++n) {
        const size_t k = staged[n];
        const CornerWork& work = works[k];
        const Kit& kit = *work.kit;
        const std::string& corner = work.corner->name;
        const std::string label = fmt::format("{} {} rings", kit.name, corner);
        if (!collect(timing_results[n]) || corner_rows[k].empty()) continue;
        try {
            const LibertyLibrary& shipped = shipped_rings[k];
            const LibertyLibrary& tact = tact_rings[k];
            const double time_unit = time_unit_seconds(shipped.time_unit);
            const double load_unit = shipped.capacitive_load_unit_farads;

            // tables of each ring cell from its share of the grid points
            const auto& output = timing_results[n].output;
            std::map<std::string, TimingCell> tabled;
            size_t offset = 0;
            for (const auto& ring : kit.rings) {
                const TimingGrid& grid = grids[k].at(ring.name);
                const size_t count = 2 * grid.transitions.size() * grid.loads.size();
                std::vector<StageResult> results;
                for (size_t m = offset; m < offset + count; ++m)
                    results.push_back({output.at("delay").at(m).get<double>(),
                                       output.at("transition").at(m).get<double>()});
                offset += count;
                // pins with the ranges that way 3 took
                tabled[ring.name] = {patch_cell_of(tact.cell(ring.cell)),
                                     {timing_tables(ring, grid, results, time_unit, load_unit)}};
            }
            if (offset != output.at("delay").size())
                throw std::runtime_error(fmt::format("{} timing results for {} grid points",
                                                     output.at("delay").size(), offset));

            // way 4 on the candidate timing library of every ring cell
            PatchHeader header;
            header.library_name = fmt::format("tact_{}_{}_timing", kit.name, corner);
            header.generator_command = command;
            header.shipped = &shipped;
            header.corner = corner;
            std::vector<TimingCell> every;
            for (const auto& ring : kit.rings) every.push_back(tabled.at(ring.name));
            const fs::path candidate = paths.timing_candidate(kit.name, corner);
            write_timing_liberty(candidate.string(), header, every);
            const auto way4 = run_chains_timing(kit, corner, candidate.string(), work.sta_folder);

            // ring gate
            const bool built = !work.capacitances.candidate;
            for (auto& row : corner_rows[k]) row.way4 = chain_of(way4, row.ring, label).period_ps * 1e-12;
            const RingGate gate = apply_ring_gate(corner_rows[k], built, pending);
            for (const auto& note : gate.notes) std::cerr << "note: " << note << "\n";
            for (const auto& error : gate.errors) std::cerr << "error: " << error << "\n";
            gate_failures += static_cast<int>(gate.errors.size());
            std::vector<TimingCell> written;
            for (const auto& ring : kit.rings)
                if (std::find(gate.written_cells.begin(), gate.written_cells.end(), ring.cell) !=
                    gate.written_cells.end())
                    written.push_back(tabled.at(ring.name));

            // the timing library of a built corner holds the cells whose rings pass
            const fs::path library = paths.timing_library(kit.name, corner);
            if (built && !written.empty())
                write_timing_liberty(library.string(), header, written);
            else
                fs::remove(library);

            // the path on the same candidate library, from the input transitions of ngspice
            if (!kit.timing.path.empty()) {
                const TaskResult& path = batch[path_task_of[n]];
                if (!collect(path)) continue;
                PathTransitions transitions;
                std::map<std::pair<std::string, std::string>, const nlohmann::json*> measured;
                for (const auto& entry : path.output.at("paths")) {
                    const std::string variant = entry.at("variant").get<std::string>();
                    const std::string launch = entry.at("launch").get<std::string>();
                    measured[{variant, launch}] = &entry;
                    transitions[{variant == "open" ? PathVariant::Open : PathVariant::Loaded,
                                 launch == "rise" ? Edge::Rise : Edge::Fall}] =
                        entry.at("input_transition").get<double>() * 1e12;
                }
                for (const PathArrival& arrival :
                     run_path_timing(kit, *work.corner, candidate.string(), work.sta_folder, transitions)) {
                    const auto found = measured.find({path_variant_name(arrival.variant), edge_name(arrival.launch)});
                    if (found == measured.end())
                        throw std::runtime_error(fmt::format("no ngspice result of the {} launch of the {} path",
                                                             edge_name(arrival.launch),
                                                             path_variant_name(arrival.variant)));
                    PathRow row;
                    row.kit = kit.name;
                    row.corner = corner;
                    row.variant = path_variant_name(arrival.variant);
                    row.launch = edge_name(arrival.launch);
                    row.candidate = !built;
                    row.input_transition = found->second->at("input_transition").get<double>();
                    row.ngspice = found->second->at("delay").get<double>();
                    row.opensta = arrival.arrival_ps * 1e-12;
                    path_rows.push_back(row);
                }
            }
        } catch (const std::exception& error) {
            std::cerr << "error: " << label << ", way 4: " << error.what() << "\n";
            ++failures;
        }
    }

    std::cerr << fmt::format("ring phases: way 1 {:.1f} s, ways 2 and 3 with the ramp-driven stages and the timing "
                             "tables {:.1f} s ({:.1f} s of timing tables in the workers), way 4 and the ring gate "
                             "{:.1f} s\n", way1_phase, stage_phase, timing_worker_seconds, phase_seconds());
    std::cerr << fmt::format("ring summary: {} model loads, {} transients, {:.1f} s in the workers; {} failures\n",
                             model_loads, transients, seconds, failures);
    if (failures) return failures;

    std::vector<RingRow> rows;
    for (const auto& list : corner_rows) rows.insert(rows.end(), list.begin(), list.end());
    if (measured) match_measured(*measured, rows);

    // report
    std::ostringstream text, csv;
    write_ring_text(text, command, rows, measured);
    if (!drive_rows.empty()) write_drive_text(text, drive_rows);
    if (!path_rows.empty()) write_path_text(text, path_rows);
    write_ring_csv(csv, rows, measured);
    const fs::path folder = paths.build / "report";
    write_file(folder / "ring.txt", text.str());
    write_file(folder / "ring.csv", csv.str());
    write_file(folder / "ring.json", nlohmann::json(rows).dump(1) + "\n");
    write_file(folder / "path.json", nlohmann::json(path_rows).dump(1) + "\n");
    std::cout << text.str();
    return gate_failures;
}

}  // namespace tact
