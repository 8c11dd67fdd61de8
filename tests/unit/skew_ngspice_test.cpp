// ---------------------------------------------------------------------------
// skew_ngspice_test.cpp
// Skew sweep against plain batch decks
// ---------------------------------------------------------------------------
#include "audit/skew.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include <gtest/gtest.h>

#include "audit/decks.h"
#include "engine/netlist.h"
#include "engine/worker.h"

#include "batch_run.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

// Plain deck of the single-input measurement with lines put in before its
// transient and meas lines put in before its end
std::string edited_deck(std::string deck, const std::vector<std::string>& before_tran,
                        const std::vector<std::string>& measures)
{
    const size_t tran = deck.find("\ntran ");
    if (tran == std::string::npos) throw std::runtime_error("plain deck has no tran line");
    std::string lines;
    for (const auto& line : before_tran) lines += "\n" + line;
    deck.insert(tran, lines);
    const size_t quit = deck.find("\nquit\n");
    if (quit == std::string::npos) throw std::runtime_error("plain deck has no quit line");
    lines.clear();
    for (const auto& line : measures) lines += "\n" + line;
    deck.insert(quit, lines);
    return deck;
}

// sg13g2_nor2_2 A rising at the typical corner, with B rising at zero skew.
// The side input's ramp, hold path and breakpoints are written here from the
// edge's name, so a product that moved the side the wrong way or not at all
// would miss the plain deck.
TEST(SkewNgspice, ZeroSkewStepAgreesWithAPlainDeck)
{
    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sg13g2");
    const KitCorner& corner = kit.corners.front();
    const std::string cell = "sg13g2_nor2_2";
    const Scratch scratch("tact_skew");
    const fs::path& folder = scratch.path();

    const LibertyLibrary shipped = read_liberty(corner.liberty, {cell, kit.driver_cell});
    const std::string deck_path = std::string(TACT_SOURCE_DIR) + "/decks/skew.sp";
    HarnessSetup setup;
    setup.kit = &kit;
    setup.corner = &corner;
    setup.shipped = &shipped;
    setup.cell = cell;
    setup.netlists = prepare_netlists(kit, {cell, kit.driver_cell}, (folder / "netlist").string(), TACT_SOURCE_DIR);
    setup.template_path = deck_path;
    const Harness harness(setup);
    const SkewGrid grid = read_skew_grid(read_text_file(deck_path), deck_path);

    // the sweep as the audit runs it, without the cache
    const LibertyCell& liberty_cell = shipped.cell(cell);
    SkewJob job;
    job.setup = setup;
    job.pin = "A";
    job.side = side_input(liberty_cell, "A");
    job.edge = Edge::Rise;
    job.state = single_input_state(liberty_cell, "A", Edge::Rise);
    job.side_state = single_input_state(liberty_cell, job.side, Edge::Rise);
    job.grid = grid;
    job.label = "sg13g2_nor2_2 A rise skew";
    const auto done = run_tasks({{job.label, 1, [job](const std::string& run) { return sweep_job(job, run); }}}, 1,
                                (folder / "run").string());
    ASSERT_TRUE(done.front().ok) << done.front().error;
    const SkewSweep sweep = done.front().output.at("sweep").get<SkewSweep>();
    ASSERT_EQ(job.side, "B");
    ASSERT_EQ(sweep.points.size(), 13u);

    // grid: three transitions each side, zero skew within one time step
    const HarnessTiming timing = harness.timing();
    EXPECT_DOUBLE_EQ(sweep.points.front().target, -3 * sweep.transition);
    EXPECT_DOUBLE_EQ(sweep.points.back().target, 3 * sweep.transition);
    for (const auto& point : sweep.points) EXPECT_LE(std::fabs(point.skew - point.target), grid.tolerance);
    const SkewPoint& zero = sweep.points[6];
    EXPECT_EQ(zero.target, 0.0);
    EXPECT_LE(std::fabs(zero.skew), timing.step);

    // plain decks of the single-input run and of the zero-skew run
    const double vdd = corner.vdd;
    const double start = timing.edge_start;
    const Measurement measurement{"A", Edge::Rise, job.state};
    const std::string base = plain_deck(harness, kit, corner, cell, shipped.thresholds, measurement);
    const std::vector<std::string> side_driven = {"alter rdrive_b = 1", "alter rhold_b = 1e12"};
    const double lower = shipped.thresholds.slew_lower(Edge::Rise) / 100 * vdd;
    const double upper = shipped.thresholds.slew_upper(Edge::Rise) / 100 * vdd;
    const std::vector<std::string> measures = {
        fmt::format("meas tran v_start find v(pin_a) at={}", spice_value(start)),
        fmt::format("meas tran t_side when v(pin_b)={} rise=1", spice_value(vdd / 2)),
        fmt::format("meas tran t_lower when v(pin_a)={} rise=1 td={}", spice_value(lower), spice_value(start)),
        fmt::format("meas tran t_upper when v(pin_a)={} rise=1 td={}", spice_value(upper), spice_value(start)),
        "meas tran q_slew integ i(vsense_a) from=$&t_lower to=$&t_upper"};

    std::vector<std::string> held = side_driven;
    held.push_back(fmt::format("alter @vdrive_b[pwl] = [ 0 {0} 1 {0} ]", spice_value(vdd)));

    // B rises, so its driver's input falls, from the zero step's offset
    std::vector<std::string> moving = side_driven;
    const double side_start = start + zero.offset;
    moving.push_back(fmt::format("alter @vdrive_b[pwl] = [ 0 {0} {1} {0} {2} 0 ]", spice_value(vdd),
                                 spice_value(side_start), spice_value(side_start + timing.ramp)));
    const double first = std::min(start, side_start);
    const double last = std::max(harness.fine_end("A", Edge::Rise, job.state),
                                 harness.fine_end("B", Edge::Rise, job.state) + zero.offset);
    const double spacing = timing.fine_spacing;
    moving.push_back(fmt::format("alter @vbreak[pulse] = [ 0 0 {0} {1} {1} {1} {2} {3} ]", spice_value(first),
                                 spice_value(spacing), spice_value(3 * spacing),
                                 static_cast<long>(std::ceil((last - first) / (3 * spacing) - 1e-9))));

    const std::string single_log = run_batch(folder, "single", edited_deck(base, held, measures));
    const std::string zero_log = run_batch(folder, "zero", edited_deck(base, moving, measures));
    const double threshold = shipped.thresholds.input(Edge::Rise) / 100 * vdd;
    auto capacitance = [&](const std::string& log) {
        return meas_value(log, plain_charge) / (threshold - meas_value(log, "v_start"));
    };
    const double plain_single = capacitance(single_log);
    const double plain_zero = capacitance(zero_log);
    const double plain_skew = meas_value(zero_log, "t_side") - meas_value(zero_log, "t_threshold");
    const double plain_change = 100 * (plain_zero - plain_single) / plain_single;
    const double plain_transition = meas_value(single_log, "t_upper") - meas_value(single_log, "t_lower");
    const double plain_slew = meas_value(zero_log, "q_slew") / (upper - lower);
    const double change = zero_skew_change_pct(sweep, grid.steps);

    // C_delay to 0.3 %, skew to 0.5 ps and the change to 0.3 points, well
    // inside the 11 % between the two runs and a factor of 2
    std::printf("single %.4f fF plain, %.4f fF TACT; zero skew %.4f fF plain, %.4f fF TACT; skew %.3f ps plain, "
                "%.3f ps TACT; change %+.3f %% plain, %+.3f %% TACT\n",
                plain_single * 1e15, sweep.single_c_delay * 1e15, plain_zero * 1e15, zero.c_delay * 1e15,
                plain_skew * 1e12, zero.skew * 1e12, plain_change, change);
    EXPECT_NEAR(plain_single / sweep.single_c_delay, 1, 0.003);
    EXPECT_NEAR(plain_zero / zero.c_delay, 1, 0.003);
    EXPECT_NEAR(plain_skew, zero.skew, 0.5e-12);
    EXPECT_NEAR(plain_change, change, 0.3);

    // C_slew of the zero step and the transition that sets the grid
    std::printf("zero skew C_slew %.4f fF plain, %.4f fF TACT; transition %.3f ps plain, %.3f ps TACT\n",
                plain_slew * 1e15, zero.c_slew * 1e15, plain_transition * 1e12, sweep.transition * 1e12);
    EXPECT_NEAR(plain_slew / zero.c_slew, 1, 0.003);
    EXPECT_NEAR(plain_transition / sweep.transition, 1, 0.003);
}

}  // namespace
}  // namespace tact
