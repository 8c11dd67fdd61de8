// ---------------------------------------------------------------------------
// correlate.cpp
// Ring correlation of every kit corner, three ways
// ---------------------------------------------------------------------------
#include "ring/correlate.h"

#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include "engine/netlist.h"
#include "engine/session.h"
#include "engine/worker.h"
#include "liberty/reader.h"
#include "ring/chain.h"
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
                                      {"input_transition", ring.edge(edge).input_transition}};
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
    const auto way1_results = run_tasks(tasks, options.workers, run_root);

    // way-1 entries per kit corner and variant
    std::vector<std::map<RingVariant, nlohmann::json>> way1(works.size());
    std::vector<bool> way1_ok(works.size(), true);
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
    std::vector<std::vector<TableCase>> table(works.size());
    std::vector<std::vector<WaveformCase>> waveform(works.size());
    tasks.clear();
    std::vector<size_t> staged;
    for (size_t k = 0; k < works.size(); ++k) {
        const CornerWork& work = works[k];
        if (!way1_ok[k]) continue;
        const std::string label = fmt::format("{} {} rings", work.kit->name, work.corner->name);
        try {
            fs::create_directories(work.sta_folder);
            way2[k] = run_chains_shipped(*work.kit, work.corner->name, work.sta_folder);
            write_load_scripts(*work.kit, *work.corner, work.capacitances.path, work.sta_folder, command);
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
    const auto stage_results = run_tasks(tasks, options.workers, run_root);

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
    std::cerr << fmt::format("ring summary: {} model loads, {} transients, {:.1f} s in the workers; {} failures\n",
                             model_loads, transients, seconds, failures);
    if (failures) return failures;

    std::vector<RingRow> rows;
    for (const auto& list : corner_rows) rows.insert(rows.end(), list.begin(), list.end());
    if (measured) match_measured(*measured, rows);

    // report
    std::ostringstream text, csv;
    write_ring_text(text, command, rows, measured);
    write_ring_csv(csv, rows, measured);
    const fs::path folder = paths.build / "report";
    write_file(folder / "ring.txt", text.str());
    write_file(folder / "ring.csv", csv.str());
    write_file(folder / "ring.json", nlohmann::json(rows).dump(1) + "\n");
    std::cout << text.str();
    return 0;
}

}  // namespace tact
