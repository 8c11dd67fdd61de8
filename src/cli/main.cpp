// ---------------------------------------------------------------------------
// main.cpp
// The tact command line
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <algorithm>

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "audit/audit.h"
#include "audit/check.h"
#include "audit/decks.h"
#include "audit/findings.h"
#include "audit/pending.h"
#include "audit/skew.h"
#include "audit/steps.h"
#include "engine/kit.h"
#include "engine/netlist.h"
#include "engine/worker.h"
#include "liberty/lef.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "measure/choice.h"
#include "ring/correlate.h"
#include "ring/report.h"

namespace fs = std::filesystem;
using namespace tact;

namespace {

std::string read_file(const fs::path& path)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

using Paths = AuditPaths;

// ---------------------------------------------------------------------------
// Gate figures
// ---------------------------------------------------------------------------
int print_gates(const Paths& paths, const std::string& kit_name, const std::string& corner_name)
{
    const Kit kit = load_kit_by_name(paths.kits().string(), kit_name);
    kit.corner(corner_name);
    const fs::path file = paths.report(kit.name, corner_name) / "findings.json";
    const auto findings = nlohmann::json::parse(read_file(file)).get<std::vector<Finding>>();
    for (const auto& finding : findings)
        if (finding.kit != kit.name || finding.corner != corner_name)
            throw std::runtime_error(file.string() + ": holds a finding of another kit or corner");

    const fs::path check_file = paths.report(kit.name, corner_name) / "check.json";
    const auto points = nlohmann::json::parse(read_file(check_file)).get<std::vector<CheckPoint>>();
    for (const auto& point : points)
        if (point.kit != kit.name || point.corner != corner_name)
            throw std::runtime_error(check_file.string() + ": holds a point of another kit or corner");
    for (const auto& finding : findings) {
        const bool checked = std::any_of(points.begin(), points.end(), [&](const CheckPoint& p) {
            return p.cell == finding.cell && p.pin == finding.pin && p.edge == finding.edge;
        });
        if (!checked)
            throw std::runtime_error(fmt::format("{}: written pin edge {} {} {} has no check point", check_file.string(),
                                                 finding.cell, finding.pin, edge_name(finding.edge)));
    }

    const Medians medians = kit_medians(findings);
    const CheckSummary check = summarize_check(points);
    std::cout << fmt::format("kit_median_pct                  = {:.3f}\n", 100 * medians.overall);
    std::cout << fmt::format("kit_median_rise_pct             = {:.3f}\n", 100 * medians.rise);
    std::cout << fmt::format("kit_median_fall_pct             = {:.3f}\n", 100 * medians.fall);
    std::cout << fmt::format("written_pin_edges               = {}\n", medians.count);
    std::cout << fmt::format("independent_check_points        = {}\n", check.points);
    std::cout << fmt::format("independent_check_outside       = {}\n", check.outside);
    std::cout << fmt::format("independent_check_worst_pct     = {:.3f}\n", check.worst_pct);

    // C_slew beside the judged figures, reported only
    const Medians slew = slew_medians(findings);
    const SlewCheckSummary slew_check = summarize_slew_check(points);
    std::cout << fmt::format("kit_median_slew_pct             = {:.3f}\n", 100 * slew.overall);
    std::cout << fmt::format("slew_check_outside              = {}\n", slew_check.outside);
    std::cout << fmt::format("slew_check_worst_pct            = {:.3f}\n", std::fabs(slew_check.worst_pct));

    // simultaneous switching figure, where the kit description names one
    if (kit.skew.cells.empty()) return 0;
    const fs::path skew_file = paths.report(kit.name, corner_name) / "skew.json";
    std::vector<SkewSweep> sweeps;
    if (fs::exists(skew_file)) {
        try {
            sweeps = nlohmann::json::parse(read_file(skew_file)).get<std::vector<SkewSweep>>();
        } catch (const std::exception& error) {
            throw std::runtime_error(skew_file.string() + ": " + error.what());
        }
    }
    const std::string deck = paths.skew_deck().string();
    const SkewGrid grid = read_skew_grid(read_file(deck), deck);
    std::optional<double> change;
    try {
        change = skew_figure(sweeps, kit.name, corner_name, kit.skew, grid.steps);
    } catch (const std::exception& error) {
        throw std::runtime_error(skew_file.string() + ": " + error.what());
    }
    // signoff's spec row judges the figure, so only a missing one fails here
    if (change) {
        std::cout << fmt::format("simultaneous_switching_pct      = {:.3f}\n", *change);
        for (const auto& sweep : sweeps)
            if (is_skew_figure(kit.skew, sweep))
                std::cout << fmt::format("simultaneous_switching_slew_pct = {:.3f}\n",
                                         zero_skew_slew_change_pct(sweep, grid.steps));
        return 0;
    }
    std::cout << fmt::format("error: {} {}: {} ({})\n", kit.name, corner_name, judge_skew_gate(kit.skew, change),
                             skew_file.string());
    return 1;
}

// Way-3 and way-4 errors of each ring at one built corner, from the ring
// report. Way 3 is use case 3's acceptance and its worst is taken over every
// ring. The way-4 worst is taken over the rings that are not left out by
// their own miss. A corner without a ring figure, or with every ring left
// out, fails.
int print_ring_gates(const Paths& paths, const std::string& kit_name, const std::string& corner_name)
{
    const Kit kit = load_kit_by_name(paths.kits().string(), kit_name);
    kit.corner(corner_name);
    const fs::path file = paths.build / "report" / "ring.json";
    std::vector<RingRow> rows;
    try {
        rows = nlohmann::json::parse(read_file(file)).get<std::vector<RingRow>>();
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(file.string() + ": " + error.what());
    }

    // rows of the corner, in the kit's ring order
    if (kit.rings.empty()) throw std::runtime_error(kit.source_file + ": the kit has no [[ring]]");
    std::vector<const RingRow*> corner_rows;
    for (const auto& ring : kit.rings) {
        auto row = std::find_if(rows.begin(), rows.end(), [&](const RingRow& r) {
            return r.kit == kit.name && r.corner == corner_name && r.ring == ring.name;
        });
        if (row == rows.end()) {
            std::cout << fmt::format("error: {}: no figure of ring {} at {} {}\n", file.string(), ring.name, kit.name,
                                     corner_name);
            return 1;
        }
        if (row->timing == "candidate") {
            std::cout << fmt::format("error: {}: ring {} at {} {} is a candidate, because the corner is not built\n",
                                     file.string(), ring.name, kit.name, corner_name);
            return 1;
        }
        corner_rows.push_back(&*row);
    }

    // way 3, every ring
    double way3_worst = 0;
    for (const RingRow* row : corner_rows) {
        const double error = 100 * attribute(*row).way3_error;
        std::cout << fmt::format("{:<32}= {:.3f}\n", "ring_way3_pct_" + row->ring, error);
        way3_worst = std::max(way3_worst, std::fabs(error));
    }
    std::cout << fmt::format("{:<32}= {:.3f}\n", "ring_way3_worst_pct", way3_worst);

    // fanout-of-two path, every variant and launch
    if (!kit.timing.path.empty()) {
        const fs::path path_file = paths.build / "report" / "path.json";
        std::vector<PathRow> path_rows;
        try {
            path_rows = nlohmann::json::parse(read_file(path_file)).get<std::vector<PathRow>>();
        } catch (const nlohmann::json::exception& error) {
            throw std::runtime_error(path_file.string() + ": " + error.what());
        }
        double path_worst = 0;
        for (const char* variant : {"open", "loaded"})
            for (const char* launch : {"rise", "fall"}) {
                auto row = std::find_if(path_rows.begin(), path_rows.end(), [&](const PathRow& r) {
                    return r.kit == kit.name && r.corner == corner_name && r.variant == variant && r.launch == launch;
                });
                if (row == path_rows.end() || row->candidate) {
                    std::cout << fmt::format("error: {}: no figure of the {} path's {} launch at {} {}{}\n",
                                             path_file.string(), variant, launch, kit.name, corner_name,
                                             row == path_rows.end() ? "" : ", because the corner is not built");
                    return 1;
                }
                const double error = 100 * row->error();
                std::cout << fmt::format("{:<32}= {:.3f}\n", fmt::format("path_{}_{}_pct", variant, launch), error);
                path_worst = std::max(path_worst, std::fabs(error));
            }
        std::cout << fmt::format("{:<32}= {:.3f}\n", "path_worst_pct", path_worst);
    }

    // way 4, the rings not left out by their own miss
    std::optional<double> worst;
    int left_out = 0;
    for (const RingRow* row : corner_rows) {
        const double error = 100 * attribute(*row).way4_error;
        std::cout << fmt::format("{:<32}= {:.3f}\n", "ring_way4_pct_" + row->ring, error);
        if (row->timing == "ring miss") {
            ++left_out;
            continue;
        }
        if (row->timing != "written" && row->timing != "listed")
            throw std::runtime_error(fmt::format("{}: ring {} at {} {} has the timing status '{}'", file.string(),
                                                 row->ring, kit.name, corner_name, row->timing));
        worst = std::max(worst.value_or(0.0), std::fabs(error));
    }
    std::cout << fmt::format("{:<32}= {}\n", "ring_left_out", left_out);
    if (!worst) {
        std::cout << fmt::format("error: every ring of {} at {} is left out, so the corner has no ring gate figure\n",
                                 kit.name, corner_name);
        return 1;
    }
    std::cout << fmt::format("{:<32}= {:.3f}\n", "ring_way4_worst_pct", *worst);
    return 0;
}

// ---------------------------------------------------------------------------
// Built corners
// ---------------------------------------------------------------------------
int print_corners(const Paths& paths, const std::string& kit_name)
{
    const Kit kit = load_kit_by_name(paths.kits().string(), kit_name);
    const fs::path signoff = paths.root / "signoff";
    const auto pending = read_pending((signoff / "pending").string());

    // signoff/KIT.toml and every signoff/KIT_PART.toml, one per set of cells
    std::vector<std::string> configs = {(signoff / (kit.name + ".toml")).string()};
    // and signoff/KIT_timing.toml, which holds the ring cells' timing library
    std::vector<std::string> parts, timing;
    for (const auto& entry : fs::directory_iterator(signoff)) {
        const std::string file = entry.path().filename().string();
        if (file == kit.name + "_timing.toml")
            timing.push_back(entry.path().string());
        else if (file.rfind(kit.name + "_", 0) == 0 && entry.path().extension() == ".toml")
            parts.push_back(entry.path().string());
    }
    std::sort(parts.begin(), parts.end());
    configs.insert(configs.end(), parts.begin(), parts.end());

    CornerReport report =
        check_corners(configs, (signoff / (kit.name + ".limits.toml")).string(), pending, kit.name);
    for (const auto& problem : check_timing_configs(configs, timing, report))
        report.problems.push_back(problem);

    for (const auto& corner : report.corners) {
        if (std::none_of(kit.corners.begin(), kit.corners.end(),
                         [&](const KitCorner& c) { return c.name == corner.corner; }))
            throw std::runtime_error(fmt::format("kits/{}.toml has no corner {}", kit.name, corner.corner));
        std::cout << fmt::format("{:<10} {:<18} {}\n", kit.name, corner.corner,
                                 corner.built ? "built" : "listed as " + corner.row);
    }
    for (const auto& problem : report.problems) std::cout << "error: " << problem << "\n";
    return report.problems.empty() ? 0 : 1;
}

// ---------------------------------------------------------------------------
// Pending list
// ---------------------------------------------------------------------------
int print_pending(const Paths& paths)
{
    const fs::path file = paths.root / "signoff" / "pending";
    const auto rows = read_pending(file.string());
    const auto gates = accuracy_rows(rows);
    std::cout << fmt::format("{}: {} open rows\n", file.string(), rows.size());
    for (const auto& row : rows) std::cout << fmt::format("  {:<48} {}\n", row.key, row.reason);
    for (const auto& gate : gates)
        std::cout << fmt::format("error: {}: an accuracy gate may not stand on the pending list ({})\n", file.string(), gate);

    // slew window rows against the committed reports of every kit corner
    std::vector<std::string> kit_names;
    for (const auto& entry : fs::directory_iterator(paths.kits()))
        if (entry.path().extension() == ".toml") kit_names.push_back(entry.path().stem().string());
    std::sort(kit_names.begin(), kit_names.end());
    if (kit_names.empty()) throw std::runtime_error(paths.kits().string() + " holds no kit description");
    std::vector<ReportedCorner> reported;
    for (const auto& name : kit_names) {
        const Kit kit = load_kit_by_name(paths.kits().string(), name);
        for (const auto& corner : kit.corners) {
            const fs::path folder = paths.root / "reports" / kit.name / corner.name;
            reported.push_back({kit.name, corner.name, (folder / "check.txt").string(),
                                (folder / "findings.txt").string(), !kit.skew.cells.empty()});
        }
    }
    const auto problems = check_slew_window_rows(reported, rows);
    for (const auto& problem : problems) std::cout << fmt::format("error: {}: {}\n", file.string(), problem);
    return gates.empty() && problems.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"TACT: input pin capacitance audit of sky130_fd_sc_hd and sg13g2_stdcell"};
    app.require_subcommand(1);
    Paths paths;
    app.add_option("--root", paths.root, "project folder (kits/, decks/, magic/)");
    app.add_option("--build", paths.build, "build folder for netlists, runs, records and reports");

    std::vector<std::string> kits = {"sky130hd", "sg13g2"};
    std::vector<std::string> corner_names;
    std::vector<std::string> cells;
    int workers = 2;
    auto* audit =
        app.add_subcommand("audit", "measure the cells of each kit at its chosen corners and write the outputs");
    audit->add_option("--kit", kits, "kit names (kits/NAME.toml)");
    audit->add_option("--corner", corner_names,
                      "corner names, or all for every corner of the kit description; default: each kit's typical "
                      "corner");
    audit->add_option("--cell", cells, "only these cells");
    audit->add_option("-j,--jobs", workers, "worker processes")->check(CLI::PositiveNumber);
    std::string skew_scope = "all";
    audit->add_option("--skew", skew_scope,
                      "pin edges swept over skew: all, or figure for the gate figure's pin edge alone")
        ->check(CLI::IsMember({"all", "figure"}));

    std::string gate_kit, gate_corner;
    bool gate_rings = false;
    auto* gates = app.add_subcommand("gates", "print the gate figures of one kit and corner");
    gates->add_option("--kit", gate_kit)->required();
    gates->add_option("--corner", gate_corner)->required();
    gates->add_flag("--ring", gate_rings, "the ring figures of ways 3 and 4, from the ring report");

    std::string corners_kit;
    auto* corners = app.add_subcommand("corners", "check that every locked corner is built or listed as pending");
    corners->add_option("--kit", corners_kit)->required();

    auto* pending = app.add_subcommand("pending", "print signoff/pending and fail if an accuracy gate stands on it or a slew window row is wrong");

    std::string deck_kit, deck_corner, deck_folder;
    std::vector<std::string> deck_cells;
    auto* decks = app.add_subcommand("decks", "write one plain ngspice batch deck per measurement of the audit");
    decks->add_option("--kit", deck_kit)->required();
    decks->add_option("--corner", deck_corner, "corner name; default: the kit's typical corner");
    decks->add_option("--out", deck_folder)->required();
    decks->add_option("--cell", deck_cells, "only these cells");

    std::string step_kit, step_corner;
    std::vector<std::string> step_pins;
    auto* steps = app.add_subcommand("steps", "compare the window step with a run fine throughout, without the cache");
    steps->add_option("--kit", step_kit)->required();
    steps->add_option("--corner", step_corner, "corner name; default: the kit's typical corner");
    steps->add_option("--pin", step_pins, "CELL/PIN, or CELL for every measured pin")->required();
    steps->add_option("-j,--jobs", workers, "worker processes")->check(CLI::PositiveNumber);

    RingOptions ring_options;
    std::string ring_measured;
    auto* ring = app.add_subcommand("ring", "time the rings three ways at every audited corner and write the ring report");
    ring->add_option("--kit", ring_options.kits, "kit names; default: both kits");
    ring->add_option("--corner", ring_options.corners, "corner names; default: every corner of each kit");
    ring->add_option("--measured", ring_measured, "CSV of measured frequencies (kit,ring,stages,corner,frequency_mhz)");
    ring->add_option("-j,--jobs", workers, "worker processes")->check(CLI::PositiveNumber);

    CLI11_PARSE(app, argc, argv);

    try {
        if (*gates) return gate_rings ? print_ring_gates(paths, gate_kit, gate_corner)
                                      : print_gates(paths, gate_kit, gate_corner);
        if (*corners) return print_corners(paths, corners_kit);
        if (*pending) return print_pending(paths);
        if (*decks) {
            const Kit kit = load_kit_by_name(paths.kits().string(), deck_kit);
            std::vector<std::string> names;
            if (!deck_corner.empty()) names.push_back(deck_corner);
            const KitCorner& chosen = *select_corners(kit, names).front();
            const auto written = write_plain_decks(paths, kit, chosen, deck_cells, deck_folder);
            std::cout << fmt::format("{} decks of {} {} in {}\n", written.size(), kit.name, chosen.name, deck_folder);
            return 0;
        }

        if (*ring) {
            ring_options.workers = workers;
            if (!ring_measured.empty()) ring_options.measured = ring_measured;
            return correlate_rings(paths, ring_options) == 0 ? 0 : 1;
        }

        if (*steps) {
            const Kit kit = load_kit_by_name(paths.kits().string(), step_kit);
            std::vector<std::string> names;
            if (!step_corner.empty()) names.push_back(step_corner);
            const KitCorner& chosen = *select_corners(kit, names).front();
            const StepComparison comparison = run_step_comparison(paths, kit, chosen, step_pins, workers,
                                                                  read_pending(paths.pending().string()));
            std::ostringstream text;
            text << fmt::format("Generated by: tact steps --kit {} --corner {}", kit.name, chosen.name);
            for (const auto& pin : step_pins) text << " --pin " << pin;
            text << fmt::format("\nTACT window step against a run fine throughout, {} ({}) at {}\n\n", kit.library,
                                kit.name, chosen.name);
            write_steps_text(text, comparison);
            const fs::path report = paths.report(kit.name, chosen.name);
            fs::create_directories(report);
            std::ofstream out(report / "steps.txt");
            if (!(out << text.str())) throw std::runtime_error("cannot write " + (report / "steps.txt").string());
            std::cout << text.str();
            return comparison.problems.empty() ? 0 : 1;
        }

        AuditTotals totals;
        const auto pending_rows = read_pending(paths.pending().string());
        for (const auto& name : kits) {
            const Kit kit = load_kit_by_name(paths.kits().string(), name);
            for (const KitCorner* chosen : select_corners(kit, corner_names))
                audit_kit_corner(paths, kit, *chosen, cells, workers, pending_rows, totals,
                                 skew_scope == "figure" ? SkewScope::Figure : SkewScope::All);
        }
        std::cerr << fmt::format("run summary: measurement {} model loads, {} transients, {} window points (fewest "
                                 "{}), {} driver-off operating points, {} cached records, {:.1f} s; independent check "
                                 "{} model loads, {} transients, {:.1f} s; skew sweeps {} model loads, {} transients, {} cached "
                                 "runs, {:.1f} s; {} failures\n",
                                 totals.model_loads, totals.transients, totals.window_points,
                                 totals.fewest_window_points, totals.operating_points, totals.cache_hits,
                                 totals.measure_seconds, totals.check_model_loads, totals.check_transients,
                                 totals.check_seconds, totals.skew_model_loads, totals.skew_transients,
                                 totals.skew_cache_hits, totals.skew_seconds, totals.failures);
        return totals.failures ? 1 : 0;
    } catch (const std::exception& error) {
        std::cerr << "tact: error: " << error.what() << "\n";
        return 2;
    }
}
