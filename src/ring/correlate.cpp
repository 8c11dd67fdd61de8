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
// Ways 1 to 3 of one kit corner, in a worker
// ---------------------------------------------------------------------------
nlohmann::json correlate_corner(const CornerWork& work, const std::string& command, const std::string& run_folder)
{
    const auto started = std::chrono::steady_clock::now();
    const Kit& kit = *work.kit;
    const KitCorner& corner = *work.corner;
    Session& session = Session::instance();
    session.start(run_folder);

    // way 1
    const RingRun way1 = run_rings(session, work.setup);

    // ways 2 and 3
    fs::create_directories(work.sta_folder);
    const auto way2 = run_chains_shipped(kit, corner.name, work.sta_folder);
    write_load_scripts(kit, corner, work.capacitances.path, work.sta_folder, command);
    const auto way3 = run_chains_tact(kit, corner.name, work.sta_folder);

    auto find_ring = [&](const auto& list, const std::string& name, const char* what) -> const auto& {
        for (const auto& entry : list)
            if (entry.ring == name) return entry;
        throw std::runtime_error(fmt::format("{} {}: {} has no ring {}", kit.name, corner.name, what, name));
    };

    // ramp-driven stages at the chain's and the ring's operating points
    std::vector<TableCase> table;
    std::vector<WaveformCase> waveform;
    for (const auto& ring : kit.rings) {
        const ChainResult& chain = find_ring(way3, ring.name, "way 3");
        const RingResult& transistor = find_ring(way1.rings, ring.name, "way 1");
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const ChainStage& stage = chain.stage(middle_stage(ring), edge);
            table.push_back({ring.name, edge, stage.input_transition_ps * 1e-12, stage.load_ff * 1e-15});
            waveform.push_back({ring.name, edge, transistor.edge(edge).input_transition});
        }
    }
    const StageRuns stages = run_stages(session, work.setup, table, waveform);
    if (stages.table.size() != table.size() || stages.waveform.size() != waveform.size())
        throw std::runtime_error(fmt::format("{} {}: the stage runs returned {} and {} results for {} and {} cases",
                                             kit.name, corner.name, stages.table.size(), stages.waveform.size(),
                                             table.size(), waveform.size()));

    // rows
    nlohmann::json rows = nlohmann::json::array();
    size_t index = 0;
    for (const auto& ring : kit.rings) {
        const ChainResult& shipped = find_ring(way2, ring.name, "way 2");
        const ChainResult& chain = find_ring(way3, ring.name, "way 3");
        const RingResult& transistor = find_ring(way1.rings, ring.name, "way 1");

        RingRow row;
        row.kit = kit.name;
        row.library = kit.library;
        row.corner = corner.name;
        row.ring = ring.name;
        row.cell = ring.cell;
        row.stages = ring.stages;
        row.candidate = work.capacitances.candidate;
        row.way1 = transistor.period;
        row.way2 = shipped.period_ps * 1e-12;
        row.way3 = chain.period_ps * 1e-12;
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const ChainStage& stage = chain.stage(middle_stage(ring), edge);
            StageGaps& gaps = edge == Edge::Rise ? row.rise : row.fall;
            gaps.chain_transition = stage.input_transition_ps * 1e-12;
            gaps.chain_load = stage.load_ff * 1e-15;
            gaps.table_delay = stage.delay_ps * 1e-12;
            gaps.ramp_delay = stages.table[index].delay;
            gaps.ring_transition = transistor.edge(edge).input_transition;
            gaps.ring_delay = transistor.edge(edge).delay;
            gaps.waveform_delay = stages.waveform[index].delay;
            ++index;
        }
        rows.push_back(row);
    }

    return {{"rows", rows},
            {"model_loads", session.model_loads()},
            {"transients", session.transients()},
            {"seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()}};
}

// Way 1 alone with the schematic netlist or the discrete-bin models
nlohmann::json variant_periods(const RingSetup& setup, const std::string& run_folder)
{
    const auto started = std::chrono::steady_clock::now();
    Session& session = Session::instance();
    session.start(run_folder);
    const RingRun run = run_rings(session, setup);
    nlohmann::json periods = nlohmann::json::object();
    for (const auto& ring : run.rings) periods[ring.ring] = ring.period;
    return {{"periods", periods},
            {"model_loads", session.model_loads()},
            {"transients", session.transients()},
            {"seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()}};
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
        const LibertyLibrary library = read_liberty(path.string(), cells);
        for (const auto& cell : cells)
            if (!library.cells.count(cell)) return false;
        return true;
    };

    const fs::path written = paths.library(kit.name, corner.name);
    if (fs::is_regular_file(written) && holds_every_ring_cell(written)) return {written.string(), false};
    const fs::path candidate = paths.candidate(kit.name, corner.name);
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

    // kits and corners, checked before any run
    std::vector<Kit> kits;
    for (const auto& name : kit_names) {
        kits.push_back(load_kit_by_name(paths.kits().string(), name));
        if (kits.back().rings.empty())
            throw std::runtime_error(fmt::format("{}: the kit has no [[ring]]", kits.back().source_file));
    }
    std::optional<MeasuredFile> measured;
    if (options.measured) measured = read_measured(*options.measured);

    std::vector<CornerWork> works;
    std::vector<Task> tasks;
    struct VariantTask {
        size_t work;
        RingVariant variant;
    };
    std::vector<VariantTask> variants;
    std::vector<RingSetup> variant_setups;
    variant_setups.reserve(3 * kits.size() * 4);
    works.reserve(kits.size() * 4);

    for (const Kit& kit : kits) {
        std::vector<std::string> cells;
        for (const auto& ring : kit.rings)
            if (std::find(cells.begin(), cells.end(), ring.cell) == cells.end()) cells.push_back(ring.cell);
        const auto netlists = prepare_netlists(kit, cells, (paths.build / "netlist").string(), paths.root.string());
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

            if (!schematic.empty()) {
                RingSetup setup = work.setup;
                setup.variant = RingVariant::Schematic;
                setup.netlists = schematic;
                variant_setups.push_back(setup);
                variants.push_back({works.size() - 1, RingVariant::Schematic});
            }
            if (!kit.ring_variants.discrete_models.empty()) {
                RingSetup setup = work.setup;
                setup.variant = RingVariant::DiscreteModels;
                variant_setups.push_back(setup);
                variants.push_back({works.size() - 1, RingVariant::DiscreteModels});
            }
        }
    }

    // one task per kit corner, one per variant; the discrete-bin models load slowest
    for (const auto& work : works) {
        const CornerWork* pointer = &work;
        tasks.push_back({fmt::format("{} {} rings", work.kit->name, work.corner->name), 2,
                         [pointer, command](const std::string& folder) {
                             return correlate_corner(*pointer, command, folder);
                         }});
    }
    for (size_t k = 0; k < variants.size(); ++k) {
        const RingSetup* setup = &variant_setups[k];
        const CornerWork& work = works[variants[k].work];
        tasks.push_back({fmt::format("{} {} rings, {}", work.kit->name, work.corner->name,
                                     variant_name(variants[k].variant)),
                         variants[k].variant == RingVariant::DiscreteModels ? size_t(3) : size_t(1),
                         [setup](const std::string& folder) { return variant_periods(*setup, folder); }});
    }

    const auto results = run_tasks(tasks, options.workers, (paths.build / "run" / "ring").string());

    // rows in kit, corner and ring order
    int failures = 0;
    int model_loads = 0, transients = 0;
    double seconds = 0;
    std::vector<RingRow> rows;
    std::map<std::pair<size_t, std::string>, RingRow*> by_ring;
    std::vector<std::vector<RingRow>> corner_rows(works.size());
    for (size_t k = 0; k < works.size(); ++k) {
        const auto& result = results[k];
        if (!result.ok) {
            std::cerr << "error: " << result.label << ": " << result.error << "\n";
            ++failures;
            continue;
        }
        corner_rows[k] = result.output.at("rows").get<std::vector<RingRow>>();
        model_loads += result.output.at("model_loads").get<int>();
        transients += result.output.at("transients").get<int>();
        seconds += result.output.at("seconds").get<double>();
    }
    for (size_t k = 0; k < variants.size(); ++k) {
        const auto& result = results[works.size() + k];
        if (!result.ok) {
            std::cerr << "error: " << result.label << ": " << result.error << "\n";
            ++failures;
            continue;
        }
        model_loads += result.output.at("model_loads").get<int>();
        transients += result.output.at("transients").get<int>();
        seconds += result.output.at("seconds").get<double>();
        for (auto& row : corner_rows[variants[k].work]) {
            const auto& periods = result.output.at("periods");
            if (!periods.contains(row.ring))
                throw std::runtime_error(fmt::format("{}: no period of ring {}", result.label, row.ring));
            const double period = periods.at(row.ring).get<double>();
            if (variants[k].variant == RingVariant::Schematic)
                row.schematic = period;
            else
                row.discrete = period;
        }
    }
    std::cerr << fmt::format("ring summary: {} model loads, {} transients, {:.1f} s in the workers; {} failures\n",
                             model_loads, transients, seconds, failures);
    if (failures) return failures;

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
