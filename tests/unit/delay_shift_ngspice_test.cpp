// ---------------------------------------------------------------------------
// delay_shift_ngspice_test.cpp
// Table delay shift against the driver in ngspice
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>

#include <gtest/gtest.h>

#include "audit/delay_shift.h"
#include "audit/findings.h"
#include "audit/pending.h"
#include "engine/kit.h"
#include "engine/netlist.h"
#include "engine/reference.h"
#include "engine/worker.h"
#include "liberty/reader.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

struct ShiftPoint {
    std::string kit, corner, cell, pin;
    Edge edge;
    double measured;   // farads, C_delay of the committed findings of the corner
};

// One fanout-of-one point per kit: the driver's delay with the measured and
// with the shipped capacitance, from its shipped table and from ngspice with
// the driver loaded by the two linear capacitors.
void compare_shift(const ShiftPoint& point)
{
    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", point.kit);
    const KitCorner& corner = kit.corner(point.corner);
    const LibertyLibrary shipped = read_liberty(corner.liberty, {kit.driver_cell, point.cell});
    const double c_shipped = edge_capacitance(shipped, point.cell, point.pin, point.edge);

    const Scratch scratch("tact_shift_" + point.kit + "_" + point.corner);
    const fs::path& folder = scratch.path();
    HarnessSetup setup;
    setup.kit = &kit;
    setup.corner = &corner;
    setup.shipped = &shipped;
    setup.cell = kit.driver_cell;
    setup.netlists = prepare_netlists(kit, {kit.driver_cell}, (folder / "netlist").string(), TACT_SOURCE_DIR);
    setup.template_path = std::string(TACT_SOURCE_DIR) + "/decks/harness.sp";
    const Harness harness(setup);
    const Reference reference(setup, std::string(TACT_SOURCE_DIR) + "/decks/reference.sp", harness.timing());

    // ngspice delays of the driver with each capacitor, in a worker process
    Task task;
    task.label = point.kit + " shift";
    task.work = [&](const std::string& run_folder) {
        Session& session = Session::instance();
        session.start(run_folder);
        reference.load(session);
        return nlohmann::json{{"measured", reference.delay(session, point.edge, point.measured)},
                              {"shipped", reference.delay(session, point.edge, c_shipped)}};
    };
    const TaskResult result = run_tasks({task}, 1, (folder / "run").string()).front();
    ASSERT_TRUE(result.ok) << result.error;
    const double simulated = result.output.at("measured").get<double>() - result.output.at("shipped").get<double>();

    // table shift for the edge, and for the other edge as a control
    const Edge driver_edge = point.edge == Edge::Rise ? Edge::Fall : Edge::Rise;
    const double transition = ramp_transition(harness.timing().ramp, shipped.thresholds, driver_edge);
    const DelayShift table = delay_shift(shipped, kit.driver_cell, kit.driver_output, kit.driver_input, point.edge,
                                         transition, point.measured, c_shipped);
    const Edge other = point.edge == Edge::Rise ? Edge::Fall : Edge::Rise;
    const DelayShift swapped = delay_shift(shipped, kit.driver_cell, kit.driver_output, kit.driver_input, other,
                                           transition, point.measured, c_shipped);

    std::printf("%s %s: table %.3f ps (%.3f to %.3f ps), other edge %.3f ps, ngspice %.3f ps (%.3f to %.3f ps)\n",
                point.kit.c_str(), point.corner.c_str(), table.shift * 1e12, table.delay_shipped * 1e12,
                table.delay_measured * 1e12, swapped.shift * 1e12, simulated * 1e12,
                result.output.at("shipped").get<double>() * 1e12, result.output.at("measured").get<double>() * 1e12);
    EXPECT_FALSE(table.extrapolated);
    ASSERT_LT(simulated, 0) << "the measured capacitance is the smaller one, so the shift must be negative";

    // Shift scaled by the table's gap to this netlist at the shipped value,
    // which reaches 26 % on the sky130 fall at ss_100C_1v60. A swapped edge
    // takes the other table and still lands 29 % or more off.
    const double table_gap = table.delay_shipped / result.output.at("shipped").get<double>();
    const double expected = simulated * table_gap;
    const double relative = table.shift / expected;
    EXPECT_GT(relative, 0.87) << "table " << table.shift * 1e12 << " ps, scaled ngspice " << expected * 1e12 << " ps";
    EXPECT_LT(relative, 1.15) << "table " << table.shift * 1e12 << " ps, scaled ngspice " << expected * 1e12 << " ps";
    const double swapped_relative = swapped.shift / expected;
    EXPECT_TRUE(swapped_relative < 0.87 || swapped_relative > 1.15)
        << "the other edge gives " << swapped.shift * 1e12 << " ps against " << expected * 1e12 << " ps";

    // Shift in picoseconds, held to the same 15 %. A point whose table gap
    // takes it past the bound stands on signoff/pending and must still miss.
    const double ratio = table.shift / simulated;
    const bool inside = ratio > 0.87 && ratio < 1.15;
    const std::string key = "tact:test:delay_shift/" + point.kit + "/" + point.corner;
    const auto rows = read_pending(std::string(TACT_SOURCE_DIR) + "/signoff/pending");
    const bool listed = std::any_of(rows.begin(), rows.end(), [&](const PendingRow& row) { return row.key == key; });
    std::printf("%s: table over ngspice %.3f, table gap %.3f, scaled %.3f%s\n", key.c_str(), ratio, table_gap,
                relative, listed ? ", listed miss" : "");
    if (listed)
        EXPECT_FALSE(inside) << key << " passes now (ratio " << ratio << "), so its pending row must be removed";
    else
        EXPECT_TRUE(inside) << "table " << table.shift * 1e12 << " ps, ngspice " << simulated * 1e12
                            << " ps, ratio " << ratio;

    // the other edge's table must fall outside the same bound, or the test could not see a swap
    const double swapped_ratio = swapped.shift / simulated;
    if (!listed) {
        EXPECT_TRUE(swapped_ratio < 0.87 || swapped_ratio > 1.15)
            << "the other edge gives " << swapped.shift * 1e12 << " ps, too close to tell the edges apart";
    }
}

TEST(DelayShiftNgspice, Sky130Nor2FallingPinEdge)
{
    compare_shift({"sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__nor2_8", "A", Edge::Fall, 14.728e-15});
}

TEST(DelayShiftNgspice, Sg13g2Nor2FallingPinEdge)
{
    compare_shift({"sg13g2", "typ_1p20V_25C", "sg13g2_nor2_2", "A", Edge::Fall, 4.493e-15});
}

TEST(DelayShiftNgspice, Sky130Nor2FallingPinEdgeAtTheSlowCorner)
{
    compare_shift({"sky130hd", "ss_100C_1v60", "sky130_fd_sc_hd__nor2_8", "A", Edge::Fall, 14.491e-15});
}

}  // namespace
}  // namespace tact
