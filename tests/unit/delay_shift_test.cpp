// ---------------------------------------------------------------------------
// delay_shift_test.cpp
// Table interpolation, ramp transition and delay shift
// ---------------------------------------------------------------------------
#include "audit/delay_shift.h"

#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <ostream>
#include <regex>
#include <string>

#include <gtest/gtest.h>

#include "expect.h"

namespace tact {
namespace {

const std::string cases_dir = std::string(TACT_CASES_DIR) + "/delay_shift";
const double nan = std::numeric_limits<double>::quiet_NaN();
const double inf = std::numeric_limits<double>::infinity();
const double ps = 1e-12;
const double fF = 1e-15;

// Nine different values, not bilinear over the whole table
LibertyTable grid_3x3()
{
    LibertyTable table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 50};
    table.values = {{1, 3, 4},
                    {6, 2, 9},
                    {5, 8, 7}};
    return table;
}

// ---------------------------------------------------------------------------
// Interpolation inside the table
// ---------------------------------------------------------------------------

TEST(Interpolate, OffGridInFirstIntervalOfBothAxes)
{
    // u = 0.25, w = 0.2 over 1, 3, 6, 2
    const Interpolated result = interpolate(grid_3x3(), 1.25, 12);
    EXPECT_NEAR(result.value, 2.35, 1e-12);
    EXPECT_FALSE(result.extrapolated);
}

TEST(Interpolate, OffGridInLastIntervalOfBothAxes)
{
    // u = 0.75, w = 0.8 over 2, 9, 8, 7
    const Interpolated result = interpolate(grid_3x3(), 3.5, 44);
    EXPECT_NEAR(result.value, 7.3, 1e-12);
    EXPECT_FALSE(result.extrapolated);
}

TEST(Interpolate, OffGridInFirstTransitionAndLastLoadInterval)
{
    // u = 0.75, w = 0.5 over 3, 4, 2, 9
    const Interpolated result = interpolate(grid_3x3(), 1.75, 35);
    EXPECT_NEAR(result.value, 5.0, 1e-12);
    EXPECT_FALSE(result.extrapolated);
}

TEST(Interpolate, ExactlyOnEveryGridPoint)
{
    const LibertyTable table = grid_3x3();
    for (size_t i = 0; i < 3; ++i) {
        for (size_t j = 0; j < 3; ++j) {
            const Interpolated result = interpolate(table, table.index_1[i], table.index_2[j]);
            EXPECT_DOUBLE_EQ(result.value, table.values[i][j]) << i << ", " << j;
            EXPECT_FALSE(result.extrapolated) << i << ", " << j;
        }
    }
}

// ---------------------------------------------------------------------------
// Extrapolation
// ---------------------------------------------------------------------------

TEST(Interpolate, ExtrapolatesBelowFirstTransition)
{
    // Slope along transition at load 20 is 2 - 3 = -1 per unit
    Interpolated result = interpolate(grid_3x3(), 0.5, 20);
    EXPECT_NEAR(result.value, 3.5, 1e-12);
    EXPECT_TRUE(result.extrapolated);

    result = interpolate(grid_3x3(), 0, 20);
    EXPECT_NEAR(result.value, 4.0, 1e-12);
    EXPECT_TRUE(result.extrapolated);
}

TEST(Interpolate, ExtrapolatesAboveLastTransition)
{
    // Slope along transition at load 20 is (8 - 2) / 2 = 3 per unit
    Interpolated result = interpolate(grid_3x3(), 6, 20);
    EXPECT_NEAR(result.value, 14.0, 1e-12);
    EXPECT_TRUE(result.extrapolated);

    result = interpolate(grid_3x3(), 7, 20);
    EXPECT_NEAR(result.value, 17.0, 1e-12);
    EXPECT_TRUE(result.extrapolated);
}

TEST(Interpolate, ExtrapolatesBelowFirstLoad)
{
    // Slope along load at transition 2 is (2 - 6) / 10 per unit
    const Interpolated result = interpolate(grid_3x3(), 2, 5);
    EXPECT_NEAR(result.value, 8.0, 1e-12);
    EXPECT_TRUE(result.extrapolated);
}

TEST(Interpolate, ExtrapolatesAboveLastLoad)
{
    // Slope along load at transition 2 is (9 - 2) / 30 per unit
    const Interpolated result = interpolate(grid_3x3(), 2, 80);
    EXPECT_NEAR(result.value, 16.0, 1e-12);
    EXPECT_TRUE(result.extrapolated);
}

TEST(Interpolate, ExtrapolatesBeyondBothAxesAtOnce)
{
    // u = -1, w = 8/3 over 3, 4, 2, 9
    const Interpolated result = interpolate(grid_3x3(), 0, 100);
    EXPECT_NEAR(result.value, -28.0 / 3, 1e-12);
    EXPECT_TRUE(result.extrapolated);
}

TEST(Interpolate, FlagsJustPastEachEnd)
{
    const LibertyTable table = grid_3x3();
    EXPECT_FALSE(interpolate(table, 1, 10).extrapolated);
    EXPECT_FALSE(interpolate(table, 4, 50).extrapolated);
    EXPECT_TRUE(interpolate(table, 1 - 1e-9, 10).extrapolated);
    EXPECT_TRUE(interpolate(table, 4 + 1e-9, 50).extrapolated);
    EXPECT_TRUE(interpolate(table, 1, 10 - 1e-9).extrapolated);
    EXPECT_TRUE(interpolate(table, 4, 50 + 1e-9).extrapolated);
}

TEST(Interpolate, SingleTransitionPointIsLinearInLoadOnly)
{
    LibertyTable table;
    table.index_1 = {5};
    table.index_2 = {1, 3};
    table.values = {{10, 30}};

    Interpolated result = interpolate(table, 5, 2);
    EXPECT_NEAR(result.value, 20, 1e-12);
    EXPECT_FALSE(result.extrapolated);

    result = interpolate(table, 7, 2);
    EXPECT_NEAR(result.value, 20, 1e-12);
    EXPECT_TRUE(result.extrapolated);

    result = interpolate(table, 5, 4);
    EXPECT_NEAR(result.value, 40, 1e-12);
    EXPECT_TRUE(result.extrapolated);
}

TEST(Interpolate, SingleLoadPointIsLinearInTransitionOnly)
{
    LibertyTable table;
    table.index_1 = {1, 3};
    table.index_2 = {5};
    table.values = {{10}, {30}};

    Interpolated result = interpolate(table, 2.5, 5);
    EXPECT_NEAR(result.value, 25, 1e-12);
    EXPECT_FALSE(result.extrapolated);

    result = interpolate(table, 2.5, 6);
    EXPECT_NEAR(result.value, 25, 1e-12);
    EXPECT_TRUE(result.extrapolated);
}

// ---------------------------------------------------------------------------
// Bad tables and queries
// ---------------------------------------------------------------------------

TEST(Interpolate, NonIncreasingIndexFails)
{
    LibertyTable table = grid_3x3();
    table.index_1 = {1, 2, 2};
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "index_1"));

    table.index_1 = {1, 4, 2};
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "not increasing"));

    table = grid_3x3();
    table.index_2 = {10, 50, 20};
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "index_2"));

    table.index_2 = {10, 10, 20};
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "index_2"));
}

TEST(Interpolate, EmptyIndexFails)
{
    LibertyTable table = grid_3x3();
    table.index_1.clear();
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "empty index_1"));

    table = grid_3x3();
    table.index_2.clear();
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "empty index_2"));
}

TEST(Interpolate, ShapeMismatchFails)
{
    LibertyTable table = grid_3x3();
    table.values.pop_back();
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "rows"));

    table = grid_3x3();
    table.values[2].pop_back();
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "row 3"));

    table = grid_3x3();
    table.values[0].push_back(11);
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "row 1"));

    table = grid_3x3();
    table.values.clear();
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, 15); }), "rows"));
}

TEST(Interpolate, NaNFails)
{
    const LibertyTable table = grid_3x3();
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, nan, 15); }), "not finite"));
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, nan); }), "not finite"));
    EXPECT_TRUE(contains(error_of([&] { interpolate(table, 1.5, inf); }), "not finite"));

    LibertyTable garbled = grid_3x3();
    garbled.values[1][2] = nan;
    EXPECT_TRUE(contains(error_of([&] { interpolate(garbled, 1.5, 15); }), "row 2"));

    garbled = grid_3x3();
    garbled.index_2[1] = nan;
    EXPECT_TRUE(contains(error_of([&] { interpolate(garbled, 1.5, 15); }), "index_2"));
}

// ---------------------------------------------------------------------------
// Units and ramp transition
// ---------------------------------------------------------------------------

TEST(TimeUnit, LibertyUnits)
{
    EXPECT_DOUBLE_EQ(time_unit_seconds("1ns"), 1e-9);
    EXPECT_DOUBLE_EQ(time_unit_seconds("100ps"), 1e-10);
    EXPECT_DOUBLE_EQ(time_unit_seconds("10ps"), 1e-11);
    EXPECT_DOUBLE_EQ(time_unit_seconds("1ps"), 1e-12);
}

TEST(TimeUnit, OtherTextFails)
{
    for (const char* text : {"1us", "ns", "", "1 ns", "2ns", "1NS"})
        EXPECT_TRUE(contains(error_of([&] { time_unit_seconds(text); }), "time_unit")) << text;
}

Thresholds kit_thresholds()
{
    Thresholds thresholds;
    thresholds.slew_lower_rise = 20;
    thresholds.slew_lower_fall = 20;
    thresholds.slew_upper_rise = 80;
    thresholds.slew_upper_fall = 80;
    return thresholds;
}

TEST(RampTransition, TwentyToEightyPercentOfFiftyPicoseconds)
{
    EXPECT_NEAR(ramp_transition(50 * ps, kit_thresholds(), Edge::Rise), 30 * ps, 1e-18);
    EXPECT_NEAR(ramp_transition(50 * ps, kit_thresholds(), Edge::Fall), 30 * ps, 1e-18);
}

TEST(RampTransition, UsesThresholdsOfTheInputEdge)
{
    Thresholds thresholds;
    thresholds.slew_lower_rise = 10;
    thresholds.slew_upper_rise = 90;
    thresholds.slew_lower_fall = 30;
    thresholds.slew_upper_fall = 70;
    EXPECT_NEAR(ramp_transition(50 * ps, thresholds, Edge::Rise), 40 * ps, 1e-18);
    EXPECT_NEAR(ramp_transition(50 * ps, thresholds, Edge::Fall), 20 * ps, 1e-18);
}

TEST(RampTransition, SlewDerateScalesToTableTransition)
{
    EXPECT_NEAR(ramp_transition(50 * ps, kit_thresholds(), Edge::Rise, 1.0), 30 * ps, 1e-18);
    EXPECT_NEAR(ramp_transition(50 * ps, kit_thresholds(), Edge::Rise, 0.5), 60 * ps, 1e-18);
    EXPECT_NEAR(ramp_transition(50 * ps, kit_thresholds(), Edge::Fall, 0.6), 50 * ps, 1e-18);

    EXPECT_TRUE(contains(error_of([] { ramp_transition(50 * ps, kit_thresholds(), Edge::Rise, 1.001); }),
                         "slew_derate"));
    EXPECT_TRUE(contains(error_of([] { ramp_transition(50 * ps, kit_thresholds(), Edge::Rise, 0); }),
                         "slew_derate"));
    EXPECT_TRUE(contains(error_of([] { ramp_transition(50 * ps, kit_thresholds(), Edge::Rise, nan); }),
                         "slew_derate"));
}

TEST(RampTransition, ThresholdLimits)
{
    Thresholds thresholds = kit_thresholds();
    thresholds.slew_lower_fall = 0;
    thresholds.slew_upper_fall = 100;
    EXPECT_NEAR(ramp_transition(50 * ps, thresholds, Edge::Fall), 50 * ps, 1e-18);

    thresholds.slew_upper_fall = 100.001;
    EXPECT_TRUE(contains(error_of([&] { ramp_transition(50 * ps, thresholds, Edge::Fall); }), "fall edge"));

    thresholds = kit_thresholds();
    thresholds.slew_lower_rise = -0.001;
    EXPECT_TRUE(contains(error_of([&] { ramp_transition(50 * ps, thresholds, Edge::Rise); }), "rise edge"));

    thresholds = kit_thresholds();
    thresholds.slew_lower_rise = 80;
    EXPECT_TRUE(contains(error_of([&] { ramp_transition(50 * ps, thresholds, Edge::Rise); }), "rise edge"));

    thresholds.slew_lower_rise = 80.001;
    EXPECT_TRUE(contains(error_of([&] { ramp_transition(50 * ps, thresholds, Edge::Rise); }), "rise edge"));

    thresholds = kit_thresholds();
    thresholds.slew_upper_rise = nan;
    EXPECT_TRUE(contains(error_of([&] { ramp_transition(50 * ps, thresholds, Edge::Rise); }), "rise edge"));
}

TEST(RampTransition, RampMustBePositive)
{
    for (double ramp : {0.0, -50 * ps, nan, inf})
        EXPECT_TRUE(contains(error_of([&] { ramp_transition(ramp, kit_thresholds(), Edge::Rise); }), "ramp"))
            << ramp;
}

// ---------------------------------------------------------------------------
// Delay shift on hand-written libraries
// ---------------------------------------------------------------------------

class DriverLibrary : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        ps_library_ = new LibertyLibrary(read_liberty(cases_dir + "/driver_ps.lib"));
        ns_library_ = new LibertyLibrary(read_liberty(cases_dir + "/driver_ns.lib"));
    }
    static void TearDownTestSuite()
    {
        delete ps_library_;
        delete ns_library_;
    }

    static DelayShift shift(Edge edge, double transition, double c_measured, double c_shipped,
                            const std::string& cell = "shift_inv_1")
    {
        return delay_shift(*ps_library_, cell, "Y", "A", edge, transition, c_measured, c_shipped);
    }

    static LibertyLibrary* ps_library_;
    static LibertyLibrary* ns_library_;
};

LibertyLibrary* DriverLibrary::ps_library_ = nullptr;
LibertyLibrary* DriverLibrary::ns_library_ = nullptr;

// At 12 ps, u = 0.2. At 1.5 fF and 3.5 fF, w = 0.5 in the first and last load interval.
TEST_F(DriverLibrary, RiseEdgeUsesCellRise)
{
    const DelayShift result = shift(Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF);
    EXPECT_NEAR(result.delay_measured, 13.7 * ps, 1e-18);
    EXPECT_NEAR(result.delay_shipped, 20.4 * ps, 1e-18);
    EXPECT_NEAR(result.shift, -6.7 * ps, 1e-18);
    EXPECT_FALSE(result.extrapolated);
}

TEST_F(DriverLibrary, FallEdgeUsesCellFall)
{
    const DelayShift result = shift(Edge::Fall, 12 * ps, 1.5 * fF, 3.5 * fF);
    EXPECT_NEAR(result.delay_measured, 9.0 * ps, 1e-18);
    EXPECT_NEAR(result.delay_shipped, 14.7 * ps, 1e-18);
    EXPECT_NEAR(result.shift, -5.7 * ps, 1e-18);
    EXPECT_FALSE(result.extrapolated);
}

TEST_F(DriverLibrary, ShiftFollowsMeasuredMinusShipped)
{
    const DelayShift smaller = shift(Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF);
    const DelayShift larger = shift(Edge::Rise, 12 * ps, 3.5 * fF, 1.5 * fF);
    EXPECT_LT(smaller.shift, 0);
    EXPECT_GT(larger.shift, 0);
    EXPECT_NEAR(larger.shift, 6.7 * ps, 1e-18);
    EXPECT_DOUBLE_EQ(larger.delay_measured, smaller.delay_shipped);
    EXPECT_DOUBLE_EQ(larger.delay_shipped, smaller.delay_measured);

    const DelayShift equal = shift(Edge::Fall, 12 * ps, 2.5 * fF, 2.5 * fF);
    EXPECT_DOUBLE_EQ(equal.shift, 0);
}

TEST_F(DriverLibrary, NanosecondPicofaradLibraryGivesTheSameSeconds)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const DelayShift in_ps = shift(edge, 12 * ps, 1.5 * fF, 3.5 * fF);
        const DelayShift in_ns =
            delay_shift(*ns_library_, "shift_inv_1", "Y", "A", edge, 12 * ps, 1.5 * fF, 3.5 * fF);
        EXPECT_NEAR(in_ns.delay_measured, in_ps.delay_measured, 1e-18) << edge_name(edge);
        EXPECT_NEAR(in_ns.delay_shipped, in_ps.delay_shipped, 1e-18) << edge_name(edge);
        EXPECT_NEAR(in_ns.shift, in_ps.shift, 1e-18) << edge_name(edge);
    }
}

TEST_F(DriverLibrary, LookupOutsideTableIsFlagged)
{
    EXPECT_TRUE(shift(Edge::Rise, 12 * ps, 6 * fF, 3.5 * fF).extrapolated);
    EXPECT_TRUE(shift(Edge::Rise, 12 * ps, 1.5 * fF, 0.5 * fF).extrapolated);
    EXPECT_TRUE(shift(Edge::Fall, 50 * ps, 1.5 * fF, 3.5 * fF).extrapolated);
    EXPECT_FALSE(shift(Edge::Fall, 40 * ps, 1 * fF, 5 * fF).extrapolated);
}

TEST_F(DriverLibrary, MissingTableFails)
{
    EXPECT_NO_THROW(shift(Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF, "shift_inv_rise_only"));

    const std::string message =
        error_of([] { shift(Edge::Fall, 12 * ps, 1.5 * fF, 3.5 * fF, "shift_inv_rise_only"); });
    EXPECT_TRUE(contains(message, "driver_ps.lib")) << message;
    EXPECT_TRUE(contains(message, "shift_inv_rise_only")) << message;
    EXPECT_TRUE(contains(message, "cell_fall")) << message;
}

TEST_F(DriverLibrary, MissingTimingGroupFails)
{
    std::string message = error_of([] { shift(Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF, "shift_inv_untimed"); });
    EXPECT_TRUE(contains(message, "driver_ps.lib")) << message;
    EXPECT_TRUE(contains(message, "shift_inv_untimed")) << message;

    message = error_of(
        [] { delay_shift(*ps_library_, "shift_inv_1", "Y", "B", Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF); });
    EXPECT_TRUE(contains(message, "related to B")) << message;

    message = error_of(
        [] { delay_shift(*ps_library_, "shift_inv_1", "Z", "A", Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF); });
    EXPECT_TRUE(contains(message, "no pin Z")) << message;

    message = error_of([] { shift(Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF, "shift_inv_2"); });
    EXPECT_TRUE(contains(message, "driver_ps.lib")) << message;
    EXPECT_TRUE(contains(message, "shift_inv_2")) << message;
}

TEST_F(DriverLibrary, BadInputFails)
{
    EXPECT_TRUE(contains(error_of([] { shift(Edge::Rise, nan, 1.5 * fF, 3.5 * fF); }), "transition"));
    EXPECT_TRUE(contains(error_of([] { shift(Edge::Rise, 0, 1.5 * fF, 3.5 * fF); }), "transition"));
    EXPECT_TRUE(contains(error_of([] { shift(Edge::Rise, 12 * ps, nan, 3.5 * fF); }), "measured"));
    EXPECT_TRUE(contains(error_of([] { shift(Edge::Rise, 12 * ps, 0, 3.5 * fF); }), "measured"));
    EXPECT_TRUE(contains(error_of([] { shift(Edge::Rise, 12 * ps, -1.5 * fF, 3.5 * fF); }), "measured"));
    EXPECT_TRUE(contains(error_of([] { shift(Edge::Rise, 12 * ps, 1.5 * fF, nan); }), "shipped"));
    EXPECT_TRUE(contains(error_of([] { shift(Edge::Rise, 12 * ps, 1.5 * fF, 0); }), "shipped"));
}

TEST_F(DriverLibrary, BadUnitsFail)
{
    LibertyLibrary library = *ps_library_;
    library.time_unit = "1us";
    std::string message =
        error_of([&] { delay_shift(library, "shift_inv_1", "Y", "A", Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF); });
    EXPECT_TRUE(contains(message, "driver_ps.lib")) << message;
    EXPECT_TRUE(contains(message, "1us")) << message;

    library = *ps_library_;
    library.capacitive_load_unit_farads = 0;
    message = error_of([&] { delay_shift(library, "shift_inv_1", "Y", "A", Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF); });
    EXPECT_TRUE(contains(message, "capacitive_load_unit")) << message;
}

TEST_F(DriverLibrary, GarbledTableNamesLibraryAndCell)
{
    LibertyLibrary library = *ps_library_;
    for (LibertyPin& pin : library.cells.at("shift_inv_1").pins) {
        if (pin.name == "Y") pin.timings.at(0).cell_rise->values[1][1] = nan;
    }
    const std::string message =
        error_of([&] { delay_shift(library, "shift_inv_1", "Y", "A", Edge::Rise, 12 * ps, 1.5 * fF, 3.5 * fF); });
    EXPECT_TRUE(contains(message, "driver_ps.lib")) << message;
    EXPECT_TRUE(contains(message, "shift_inv_1")) << message;
    EXPECT_TRUE(contains(message, "cell_rise")) << message;
}

// ---------------------------------------------------------------------------
// Shipped libraries
// ---------------------------------------------------------------------------

struct ShippedDriver {
    const char* kit;
    const char* file;
    const char* cell;
};

const ShippedDriver shipped_drivers[] = {
    {"sky130_fd_sc_hd", "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
     "sky130_fd_sc_hd__inv_1"},
    {"sg13g2_stdcell", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_inv_1"},
};

void PrintTo(const ShippedDriver& driver, std::ostream* out) { *out << driver.kit; }

class ShippedDriverTable : public ::testing::TestWithParam<ShippedDriver> {};

TEST_P(ShippedDriverTable, FanoutOfOneDelayIsPlausible)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";

    const ShippedDriver& driver = GetParam();
    const LibertyLibrary library = read_liberty(std::string(root) + "/" + driver.file, {driver.cell});

    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const DelayShift result = delay_shift(library, driver.cell, "Y", "A", edge, 30 * ps, 2 * fF, 4 * fF);
        EXPECT_GT(result.delay_measured, 0) << edge_name(edge);
        EXPECT_LT(result.delay_measured, 100 * ps) << edge_name(edge);
        EXPECT_GT(result.delay_shipped, result.delay_measured) << edge_name(edge);
        EXPECT_LT(result.shift, 0) << edge_name(edge);
        EXPECT_FALSE(result.extrapolated) << edge_name(edge);
    }

    // The 50 ps driver ramp is 30 ps between the kits' 20 % and 80 % thresholds
    EXPECT_NEAR(ramp_transition(50 * ps, library.thresholds, Edge::Rise), 30 * ps, 1e-18);
    EXPECT_NEAR(ramp_transition(50 * ps, library.thresholds, Edge::Fall), 30 * ps, 1e-18);
}

// ramp_transition is called without a derate, which holds while the header says 1
TEST_P(ShippedDriverTable, HeaderSetsSlewDerateToOne)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";

    const std::string path = std::string(root) + "/" + GetParam().file;
    std::ifstream in(path);
    ASSERT_TRUE(in) << path;
    std::string header(20000, '\0');
    in.read(&header[0], static_cast<std::streamsize>(header.size()));
    header.resize(static_cast<size_t>(in.gcount()));

    std::smatch match;
    const std::regex pattern(R"(slew_derate_from_library\s*:\s*([0-9.eE+-]+)\s*;)");
    ASSERT_TRUE(std::regex_search(header, match, pattern)) << path;
    EXPECT_DOUBLE_EQ(std::stod(match[1].str()), 1.0) << path;
}

INSTANTIATE_TEST_SUITE_P(Kits, ShippedDriverTable, ::testing::ValuesIn(shipped_drivers),
                         [](const ::testing::TestParamInfo<ShippedDriver>& info) {
                             return std::string(info.param.kit);
                         });

}  // namespace
}  // namespace tact
