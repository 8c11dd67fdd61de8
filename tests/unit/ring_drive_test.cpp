// ---------------------------------------------------------------------------
// ring_drive_test.cpp
// Ring pin capacitance over the driver's input transitions
// ---------------------------------------------------------------------------
#include "ring/drive.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

namespace tact {
namespace {

// driver inv_1 with a cell_rise table of the given input transitions, in ns
struct SmallLibrary {
    Kit kit;
    LibertyLibrary library;
};

SmallLibrary small_library(const std::vector<double>& transitions)
{
    SmallLibrary out;
    out.kit.name = "small";
    out.kit.driver_cell = "inv_1";
    out.kit.driver_input = "A";
    out.kit.driver_output = "Y";
    LibertyLibrary& library = out.library;
    library.path = "small.lib";
    library.time_unit = "1ns";
    library.thresholds.slew_lower_rise = library.thresholds.slew_lower_fall = 20;
    library.thresholds.slew_upper_rise = library.thresholds.slew_upper_fall = 80;
    LibertyCell cell;
    cell.name = "inv_1";
    LibertyPin output;
    output.name = "Y";
    output.direction = "output";
    LibertyTiming arc;
    arc.related_pin = "A";
    LibertyTable table;
    table.index_1 = transitions;
    table.index_2 = {0.001};
    arc.cell_rise = table;
    output.timings.push_back(arc);
    cell.pins.push_back(output);
    library.cells["inv_1"] = cell;
    return out;
}

Record sensitizing(const std::string& state, Edge edge, double c_delay)
{
    Record r;
    r.kit = "sg13g2";
    r.corner = "typ_1p20V_25C";
    r.cell = "sg13g2_a221oi_1";
    r.pin = "A1";
    r.state = state;
    r.edge = edge;
    r.state_class = StateClass::Sensitizing;
    r.verified = true;
    r.windows.c_delay = c_delay;
    r.windows.c_slew = c_delay;
    r.windows.direction = edge == Edge::Rise ? 1 : -1;
    return r;
}

// ---------------------------------------------------------------------------
// Ramps
// ---------------------------------------------------------------------------
TEST(RingDrive, RampsSpanTheWholeSwing)
{
    const SmallLibrary small = small_library({0.0186, 0.6408, 2.5074});
    const std::vector<double> ramps = drive_ramps(small.kit, small.library, 1.0);
    ASSERT_EQ(ramps.size(), 3u);
    EXPECT_NEAR(ramps[0], 31e-12, 1e-16);
    EXPECT_NEAR(ramps[2], 4.179e-9, 1e-16);

    // a derate of one half halves each ramp
    EXPECT_NEAR(drive_ramps(small.kit, small.library, 0.5)[1], 0.6408e-9 * 0.5 / 0.6, 1e-16);
}

TEST(RingDrive, UnevenThresholdsOrMissingTableFail)
{
    SmallLibrary small = small_library({0.1});
    small.library.thresholds.slew_upper_fall = 70;
    EXPECT_THROW(drive_ramps(small.kit, small.library, 1.0), std::runtime_error);

    small = small_library({0.1, 0.0});
    EXPECT_THROW(drive_ramps(small.kit, small.library, 1.0), std::runtime_error);

    small = small_library({0.1});
    small.library.cells["inv_1"].pins.front().timings.front().cell_rise.reset();
    EXPECT_THROW(drive_ramps(small.kit, small.library, 1.0), std::runtime_error);

    small = small_library({0.1});
    EXPECT_THROW(drive_ramps(small.kit, small.library, 0.0), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Values and range
// ---------------------------------------------------------------------------
TEST(RingDrive, ValueIsTheLargestSensitizingStateInEitherOrder)
{
    std::vector<Record> records = {sensitizing("A2=1 B1=0 B2=0 C1=0", Edge::Rise, 2.6e-15),
                                   sensitizing("A2=1 B1=1 B2=0 C1=0", Edge::Rise, 2.7e-15),
                                   sensitizing("A2=1 B1=0 B2=0 C1=0", Edge::Fall, 2.4e-15)};
    EXPECT_DOUBLE_EQ(drive_value(records, "A1", Edge::Rise), 2.7e-15);
    std::reverse(records.begin(), records.end());
    EXPECT_DOUBLE_EQ(drive_value(records, "A1", Edge::Rise), 2.7e-15);
    EXPECT_DOUBLE_EQ(drive_value(records, "A1", Edge::Fall), 2.4e-15);
    EXPECT_THROW(drive_value(records, "A2", Edge::Rise), std::runtime_error);
}

TEST(RingDrive, RangeHoldsTheWrittenValueAndEveryRamp)
{
    // greatest at the last ramp, then at the first
    auto range = drive_range(2.5e-15, {2.4e-15, 2.6e-15, 2.9e-15});
    EXPECT_DOUBLE_EQ(range.first, 2.4e-15);
    EXPECT_DOUBLE_EQ(range.second, 2.9e-15);
    range = drive_range(2.5e-15, {2.9e-15, 2.6e-15, 2.4e-15});
    EXPECT_DOUBLE_EQ(range.first, 2.4e-15);
    EXPECT_DOUBLE_EQ(range.second, 2.9e-15);

    // the written value may be an end
    range = drive_range(2.3e-15, {2.4e-15, 2.6e-15});
    EXPECT_DOUBLE_EQ(range.first, 2.3e-15);
    EXPECT_DOUBLE_EQ(range.second, 2.6e-15);

    EXPECT_THROW(drive_range(2.5e-15, {2.4e-15, 0.0}), std::runtime_error);
    EXPECT_THROW(drive_range(-2.5e-15, {2.4e-15}), std::runtime_error);
    EXPECT_THROW(drive_range(2.5e-15, {2.4e-15, std::nan("")}), std::runtime_error);
}

}  // namespace
}  // namespace tact
