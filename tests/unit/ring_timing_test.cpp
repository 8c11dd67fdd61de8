// ---------------------------------------------------------------------------
// ring_timing_test.cpp
// Grids and tables of the ring cells' timing library
// ---------------------------------------------------------------------------
#include "ring/timing.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include <gtest/gtest.h>
#include <toml++/toml.hpp>

#include "liberty/table.h"

#include "child_process.h"
#include "expect.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

constexpr double ns = 1e-9;
constexpr double pF = 1e-12;

KitRing aoi_ring()
{
    KitRing ring;
    ring.name = "a221oi_1";
    ring.cell = "sg13g2_a221oi_1";
    ring.input = "A1";
    ring.output = "Y";
    ring.stages = 7;
    ring.ties = {{"A2", true}, {"B1", false}, {"B2", false}, {"C1", false}};
    return ring;
}

LibertyTable shipped_table()
{
    LibertyTable table;
    table.index_1 = {0.0186, 0.0966, 0.174};
    table.index_2 = {0.001, 0.0234};
    table.values = {{1, 2}, {3, 4}, {5, 6}};
    return table;
}

// ---------------------------------------------------------------------------
// Arc
// ---------------------------------------------------------------------------
TEST(RingTimingArc, WhenAndSdfCondOfTheSideState)
{
    EXPECT_EQ(ring_when(aoi_ring()), "A2&!B1&!B2&!C1");
    EXPECT_EQ(ring_sdf_cond(aoi_ring()), "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0");
    KitRing inverter = aoi_ring();
    inverter.ties.clear();
    EXPECT_EQ(ring_when(inverter), "");
    EXPECT_EQ(ring_sdf_cond(inverter), "");
}

// sg13g2 gives A1 one arc per side state, sky130 one arc without a condition
TEST(RingTimingArc, ShippedArcOfTheRingState)
{
    for (const char* name : {"sg13g2", "sky130hd"}) {
        SCOPED_TRACE(name);
        const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", name);
        const KitRing& ring = kit.rings.back();
        ASSERT_EQ(ring.name, "a221oi_1");
        const LibertyLibrary shipped = read_liberty(kit.corners.front().liberty, {ring.cell});
        const LibertyTiming& arc = shipped_ring_arc(shipped, ring);
        EXPECT_EQ(arc.related_pin, "A1");
        if (std::string(name) == "sg13g2")
            EXPECT_EQ(arc.when, "(A2 * !B1 * !B2 * !C1)");
        else
            EXPECT_EQ(arc.when, "");
        ASSERT_TRUE(arc.cell_rise);

        KitRing wrong = ring;
        wrong.input = "D";
        EXPECT_TRUE(contains(error_of([&] { shipped_ring_arc(shipped, wrong); }), "has no arc from D"));
    }
}

// signoff's arcs check must drive the tables with the edge they were made with
TEST(RingTimingArc, TimingConfigurationDeclaresTheKitsEdge)
{
    for (const char* name : {"sg13g2", "sky130hd"}) {
        SCOPED_TRACE(name);
        const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", name);
        const toml::table config =
            toml::parse_file(std::string(TACT_SOURCE_DIR) + "/signoff/" + name + "_timing.toml");
        std::vector<std::pair<double, double>> declared;
        if (const toml::array* points = config["models"]["waveform"].as_array())
            for (const auto& point : *points) {
                const toml::array& pair = *point.as_array();
                declared.emplace_back(pair[0].value<double>().value(), pair[1].value<double>().value());
            }
        EXPECT_EQ(declared, kit.timing.waveform);
    }
}

// ---------------------------------------------------------------------------
// Grid
// ---------------------------------------------------------------------------
TEST(RingTimingGrid, PointAddedBelowEachAxisWhereTheRingRuns)
{
    // 0.9 of 13.7 ps is 12.33 ps, 0.012 ns to two digits; 0.9 of 0.85 fF is
    // 0.765 fF, 0.00076 pF
    const TimingGrid grid = timing_grid(shipped_table(), ns, pF, 13.7e-12, 0.85e-15);
    ASSERT_EQ(grid.transitions.size(), 4u);
    ASSERT_EQ(grid.loads.size(), 3u);
    EXPECT_NEAR(grid.transitions[0], 0.012 * ns, 1e-20);
    EXPECT_NEAR(grid.transitions[1], 0.0186 * ns, 1e-20);
    EXPECT_NEAR(grid.transitions[3], 0.174 * ns, 1e-20);
    EXPECT_NEAR(grid.loads[0], 0.00076 * pF, 1e-24);
    EXPECT_NEAR(grid.loads[2], 0.0234 * pF, 1e-24);

    // inside the grid on both axes: the shipped points alone
    const TimingGrid inside = timing_grid(shipped_table(), ns, pF, 30e-12, 2e-15);
    EXPECT_EQ(inside.transitions.size(), 3u);
    EXPECT_EQ(inside.loads.size(), 2u);

    // one axis only, in either order of the two
    EXPECT_EQ(timing_grid(shipped_table(), ns, pF, 13.7e-12, 2e-15).loads.size(), 2u);
    EXPECT_EQ(timing_grid(shipped_table(), ns, pF, 30e-12, 0.85e-15).transitions.size(), 3u);
}

TEST(RingTimingGrid, KitPointsAreAddedInOrder)
{
    KitTiming added;
    added.transitions = {0.135, 0.05};
    added.loads = {0.01};
    const TimingGrid grid = timing_grid(shipped_table(), ns, pF, 30e-12, 2e-15, added);
    ASSERT_EQ(grid.transitions.size(), 5u);
    EXPECT_NEAR(grid.transitions[1], 0.05 * ns, 1e-20);
    EXPECT_NEAR(grid.transitions[3], 0.135 * ns, 1e-20);
    ASSERT_EQ(grid.loads.size(), 3u);
    EXPECT_NEAR(grid.loads[1], 0.01 * pF, 1e-24);

    added.transitions = {0.0966};
    EXPECT_TRUE(contains(error_of([&] { timing_grid(shipped_table(), ns, pF, 30e-12, 2e-15, added); }),
                         "already on the grid"));
}

TEST(RingTimingGrid, BadIndexOrRingFigureFails)
{
    LibertyTable flat = shipped_table();
    flat.index_1 = {0.0186, 0.0186, 0.174};
    EXPECT_TRUE(contains(error_of([&] { timing_grid(flat, ns, pF, 13.7e-12, 1e-15); }), "does not increase"));
    LibertyTable empty = shipped_table();
    empty.index_2.clear();
    EXPECT_TRUE(contains(error_of([&] { timing_grid(empty, ns, pF, 13.7e-12, 1e-15); }), "no load index"));
    EXPECT_THROW(timing_grid(shipped_table(), ns, pF, 0, 1e-15), std::runtime_error);
    EXPECT_THROW(timing_grid(shipped_table(), ns, pF, 13.7e-12, std::nan("")), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------
// Every point gets its own delay and transition, so a swap of edges, of
// delay and transition, or of the axes shows
TEST(RingTimingTables, EachResultLandsInItsTableAndPoint)
{
    TimingGrid grid;
    grid.transitions = {10e-12, 20e-12, 40e-12};
    grid.loads = {1e-15, 3e-15};
    const auto cases = timing_cases(aoi_ring(), grid);
    ASSERT_EQ(cases.size(), 12u);
    EXPECT_EQ(cases[0].output_edge, Edge::Rise);
    EXPECT_EQ(cases[6].output_edge, Edge::Fall);
    EXPECT_DOUBLE_EQ(cases[3].transition, 20e-12);
    EXPECT_DOUBLE_EQ(cases[3].load, 3e-15);

    std::vector<StageResult> results;
    for (size_t k = 0; k < cases.size(); ++k) results.push_back({(100 + k) * 1e-12, (200 + k) * 1e-12});
    const TimingArcTables arc = timing_tables(aoi_ring(), grid, results, ns, pF);
    EXPECT_EQ(arc.related_pin, "A1");
    EXPECT_EQ(arc.when, "A2&!B1&!B2&!C1");
    EXPECT_NEAR(arc.cell_rise.values[1][1], 0.103, 1e-12);
    EXPECT_NEAR(arc.rise_transition.values[1][1], 0.203, 1e-12);
    EXPECT_NEAR(arc.cell_fall.values[1][1], 0.109, 1e-12);
    EXPECT_NEAR(arc.fall_transition.values[2][0], 0.210, 1e-12);
    EXPECT_NEAR(arc.cell_fall.index_1[2], 0.04, 1e-12);
    EXPECT_NEAR(arc.cell_fall.index_2[1], 0.003, 1e-12);

    results.pop_back();
    EXPECT_TRUE(contains(error_of([&] { timing_tables(aoi_ring(), grid, results, ns, pF); }), "11 timing results"));
    results.push_back({-1e-12, 5e-12});
    EXPECT_NEAR(timing_tables(aoi_ring(), grid, results, ns, pF).cell_fall.values[2][1], -0.001, 1e-12);
    results.back() = {1e-12, 0};
    EXPECT_TRUE(contains(error_of([&] { timing_tables(aoi_ring(), grid, results, ns, pF); }), "positive transition"));
    results.back() = {std::nan(""), 5e-12};
    EXPECT_TRUE(contains(error_of([&] { timing_tables(aoi_ring(), grid, results, ns, pF); }), "finite delay"));
}

// ---------------------------------------------------------------------------
// Step control against a 1 ps step
// ---------------------------------------------------------------------------
// One point of each arc of both kits at the typical corner, with the kit's
// input edge: the deck's own step control against the same deck with a 1 ps
// maximum step
TEST(RingTimingNgspice, OwnStepControlAgainstOnePicosecond)
{
    for (const char* name : {"sg13g2", "sky130hd"}) {
        SCOPED_TRACE(name);
        const Scratch scratch("tact_ring_timing");
        const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", name);
        const KitCorner& corner = kit.corners.front();
        const std::vector<std::string> cells = ring_cells(kit);

        RingSetup setup;
        setup.kit = &kit;
        setup.corner = &corner;
        const LibertyLibrary shipped = read_liberty(corner.liberty, {cells.begin(), cells.end()});
        setup.thresholds = shipped.thresholds;
        setup.slew_derate = read_slew_derate(corner.liberty);
        setup.netlists = prepare_netlists(kit, cells, (scratch.path() / "netlist").string(), TACT_SOURCE_DIR);
        setup.stage_template = std::string(TACT_SOURCE_DIR) + "/decks/timing.sp";
        setup.waveform = kit.timing.waveform;

        // the same template with a 1 ps step throughout
        std::ifstream in(setup.stage_template);
        std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
        text = std::regex_replace(text, std::regex(R"(tact_stage_step\s*=\s*\S+)"), "tact_stage_step     = 1p");
        text = std::regex_replace(text, std::regex(R"(tact_stage_max_step\s*=\s*\S+)"),
                                  "tact_stage_max_step = 1p");
        const fs::path fine = scratch.path() / "timing_fine.sp";
        std::ofstream(fine) << text;

        // second and third grid point of both axes, both edges of both rings,
        // in two rounds of one slot per arc, so the second round alters them
        std::vector<TableCase> cases;
        const double time_unit = time_unit_seconds(shipped.time_unit);
        for (const auto& ring : kit.rings) {
            const LibertyTable& table = *shipped_ring_arc(shipped, ring).cell_rise;
            for (Edge edge : {Edge::Rise, Edge::Fall})
                for (size_t point : {1, 2})
                    cases.push_back({ring.name, edge, table.index_1.at(point) * time_unit,
                                     table.index_2.at(point) * shipped.capacitive_load_unit_farads});
        }
        const std::vector<int> slots = timing_slots(cases);
        ASSERT_EQ(slots, (std::vector<int>{0, 0, 1, 1, 2, 2, 3, 3}));

        // the third points alone in one circuit, 1 ps, hold the altered round
        std::vector<TableCase> third;
        for (size_t k = 1; k < cases.size(); k += 2) third.push_back(cases[k]);

        std::string report;
        for (const auto& [label, template_path] : {std::pair<std::string, std::string>{"own", setup.stage_template},
                                                   {"fine", fine.string()}, {"placed", fine.string()}}) {
            RingSetup run_setup = setup;
            run_setup.stage_template = template_path;
            const fs::path folder = scratch.path() / label;
            fs::create_directories(folder);
            const auto [status, text_out] = simulate_in_child(
                [&](Session& session) {
                    const StageRuns runs = label == "placed" ? run_stages(session, run_setup, third, {})
                                                             : run_table_rounds(session, run_setup, cases, slots);
                    std::string lines;
                    for (const auto& result : runs.table)
                        lines += fmt::format("{} {:.9e} {:.9e}\n", label, result.delay, result.output_transition);
                    return lines;
                },
                folder);
            ASSERT_EQ(status, 0) << text_out;
            report += text_out;
        }

        std::vector<double> own_delay, own_slew, fine_delay, fine_slew, placed_delay;
        std::istringstream lines(report);
        std::string label;
        double delay = 0, slew = 0;
        while (lines >> label >> delay >> slew) {
            if (label == "placed") {
                placed_delay.push_back(delay);
                continue;
            }
            (label == "own" ? own_delay : fine_delay).push_back(delay);
            (label == "own" ? own_slew : fine_slew).push_back(slew);
        }
        ASSERT_EQ(placed_delay.size(), third.size());
        for (size_t k = 0; k < third.size(); ++k)
            EXPECT_NEAR(fine_delay.at(2 * k + 1) / placed_delay[k], 1, 0.001) << "altered round of case " << 2 * k + 1;
        ASSERT_EQ(own_delay.size(), cases.size());
        ASSERT_EQ(fine_delay.size(), cases.size());
        for (size_t k = 0; k < cases.size(); ++k) {
            std::printf("%s %s %s: delay %.3f ps own, %.3f ps fine (%+.3f %%); slew %.3f ps own, %.3f ps fine "
                        "(%+.3f %%)\n", name, cases[k].ring.c_str(), edge_name(cases[k].output_edge),
                        own_delay[k] * 1e12, fine_delay[k] * 1e12, 100 * (own_delay[k] / fine_delay[k] - 1),
                        own_slew[k] * 1e12, fine_slew[k] * 1e12, 100 * (own_slew[k] / fine_slew[k] - 1));
            EXPECT_NEAR(own_delay[k] / fine_delay[k], 1, 0.005);
            EXPECT_NEAR(own_slew[k] / fine_slew[k], 1, 0.015);
        }
    }
}

}  // namespace
}  // namespace tact
