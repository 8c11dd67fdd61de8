// ---------------------------------------------------------------------------
// histogram_test.cpp
// Error histogram bins and writers
// ---------------------------------------------------------------------------
#include "audit/histogram.h"

#include <algorithm>
#include <functional>
#include <limits>
#include <numeric>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect.h"

namespace tact {
namespace {

const double nan = std::numeric_limits<double>::quiet_NaN();
const double inf = std::numeric_limits<double>::infinity();

// The single occupied bin of one error
HistogramBin only_bin(double error, double bin_pct = 2.5)
{
    const std::vector<HistogramBin> bins = error_histogram({error}, bin_pct);
    EXPECT_EQ(bins.size(), 1u) << error;
    return bins.empty() ? HistogramBin{} : bins.front();
}

// ---------------------------------------------------------------------------
// Binning
// ---------------------------------------------------------------------------

TEST(ErrorHistogram, ValueOnEdgeFallsInUpperBin)
{
    HistogramBin bin = only_bin(-0.025);
    EXPECT_DOUBLE_EQ(bin.low_pct, -2.5);
    EXPECT_DOUBLE_EQ(bin.high_pct, 0);
    EXPECT_EQ(bin.count, 1);

    bin = only_bin(0.0);
    EXPECT_DOUBLE_EQ(bin.low_pct, 0);
    EXPECT_DOUBLE_EQ(bin.high_pct, 2.5);

    bin = only_bin(0.05);
    EXPECT_DOUBLE_EQ(bin.low_pct, 5);

    bin = only_bin(-0.175);
    EXPECT_DOUBLE_EQ(bin.low_pct, -17.5);
    EXPECT_DOUBLE_EQ(bin.high_pct, -15);

    // Edges that the division by the bin width misses by one rounding step
    bin = only_bin(0.575);
    EXPECT_DOUBLE_EQ(bin.low_pct, 57.5);

    bin = only_bin(-0.275);
    EXPECT_DOUBLE_EQ(bin.low_pct, -27.5);
    EXPECT_DOUBLE_EQ(bin.high_pct, -25);
}

TEST(ErrorHistogram, ValueJustBelowEdgeFallsInLowerBin)
{
    HistogramBin bin = only_bin(-0.025 - 1e-6);
    EXPECT_DOUBLE_EQ(bin.low_pct, -5);
    EXPECT_DOUBLE_EQ(bin.high_pct, -2.5);

    bin = only_bin(0.05 - 1e-6);
    EXPECT_DOUBLE_EQ(bin.low_pct, 2.5);

    bin = only_bin(-1e-6);
    EXPECT_DOUBLE_EQ(bin.low_pct, -2.5);
    EXPECT_DOUBLE_EQ(bin.high_pct, 0);
}

TEST(ErrorHistogram, NegativeAndPositiveWithEmptyBinsBetween)
{
    const std::vector<double> errors = {-0.06, -0.01, -0.012, 0.0, 0.031, 0.1};
    const std::vector<HistogramBin> bins = error_histogram(errors);

    const std::vector<double> lows = {-7.5, -5, -2.5, 0, 2.5, 5, 7.5, 10};
    const std::vector<int> counts = {1, 0, 2, 1, 1, 0, 0, 1};
    ASSERT_EQ(bins.size(), lows.size());
    for (size_t k = 0; k < bins.size(); ++k) {
        EXPECT_DOUBLE_EQ(bins[k].low_pct, lows[k]) << k;
        EXPECT_DOUBLE_EQ(bins[k].high_pct, lows[k] + 2.5) << k;
        EXPECT_EQ(bins[k].count, counts[k]) << k;
    }

    const int total = std::accumulate(bins.begin(), bins.end(), 0,
                                      [](int sum, const HistogramBin& bin) { return sum + bin.count; });
    EXPECT_EQ(total, static_cast<int>(errors.size()));
}

TEST(ErrorHistogram, OrderOfErrorsDoesNotMatter)
{
    std::vector<double> errors = {0.12, -0.04, 0.0, -0.04, 0.013};
    const std::vector<HistogramBin> forward = error_histogram(errors);
    std::reverse(errors.begin(), errors.end());
    const std::vector<HistogramBin> backward = error_histogram(errors);

    ASSERT_EQ(forward.size(), backward.size());
    for (size_t k = 0; k < forward.size(); ++k) {
        EXPECT_DOUBLE_EQ(forward[k].low_pct, backward[k].low_pct);
        EXPECT_EQ(forward[k].count, backward[k].count);
    }
    EXPECT_DOUBLE_EQ(forward.front().low_pct, -5);
    EXPECT_DOUBLE_EQ(forward.back().low_pct, 10);
}

TEST(ErrorHistogram, OtherBinWidth)
{
    const HistogramBin bin = only_bin(0.05, 5);
    EXPECT_DOUBLE_EQ(bin.low_pct, 5);
    EXPECT_DOUBLE_EQ(bin.high_pct, 10);

    EXPECT_EQ(error_histogram({-0.049, 0.049}, 5).size(), 2u);
}

TEST(ErrorHistogram, EmptyInputFails)
{
    EXPECT_TRUE(contains(error_of([] { error_histogram({}); }), "no error figure"));
}

TEST(ErrorHistogram, NonFiniteErrorFails)
{
    EXPECT_TRUE(contains(error_of([] { error_histogram({0.01, nan}); }), "not finite"));
    EXPECT_TRUE(contains(error_of([] { error_histogram({nan, 0.01}); }), "not finite"));
    EXPECT_TRUE(contains(error_of([] { error_histogram({inf}); }), "not finite"));
    EXPECT_TRUE(contains(error_of([] { error_histogram({-inf}); }), "not finite"));
}

TEST(ErrorHistogram, BadBinWidthFails)
{
    for (double width : {0.0, -2.5, nan, inf})
        EXPECT_TRUE(contains(error_of([&] { error_histogram({0.01}, width); }), "bin width")) << width;
}

TEST(ErrorHistogram, BinCountLimit)
{
    EXPECT_EQ(error_histogram({0.0, 249.975}).size(), static_cast<size_t>(max_histogram_bins));
    EXPECT_TRUE(contains(error_of([] { error_histogram({0.0, 250.0}); }), "bins"));
    EXPECT_TRUE(contains(error_of([] { error_histogram({250.0, 0.0}); }), "bins"));

    EXPECT_EQ(error_histogram({250.0}).size(), 1u);
    EXPECT_EQ(error_histogram({-250.0}).size(), 1u);
    EXPECT_TRUE(contains(error_of([] { error_histogram({250.1}); }), "bins"));
    EXPECT_TRUE(contains(error_of([] { error_histogram({-250.1}); }), "bins"));
}

// ---------------------------------------------------------------------------
// Writers
// ---------------------------------------------------------------------------

TEST(HistogramWriters, Text)
{
    std::ostringstream out;
    write_histogram_text(out, error_histogram({-0.01, -0.02, 0.03}), "sg13g2_stdcell typ_1p20V_25C");
    EXPECT_EQ(out.str(),
              "sg13g2_stdcell typ_1p20V_25C\n"
              "\n"
              "    -2.5 % to        0 %  ##      2\n"
              "       0 % to      2.5 %          0\n"
              "     2.5 % to        5 %  #       1\n"
              "\n"
              "3 pin edges, one # each\n");
}

TEST(HistogramWriters, Csv)
{
    std::ostringstream out;
    write_histogram_csv(out, error_histogram({-0.01, -0.02, 0.03}));
    EXPECT_EQ(out.str(),
              "low_pct,high_pct,count\n"
              "-2.5,0,2\n"
              "0,2.5,0\n"
              "2.5,5,1\n");
}

TEST(HistogramWriters, EmptyOrGarbledBinsFail)
{
    std::ostringstream out;
    EXPECT_TRUE(contains(error_of([&] { write_histogram_text(out, {}, "empty"); }), "no bins"));
    EXPECT_TRUE(contains(error_of([&] { write_histogram_csv(out, {}); }), "no bins"));

    const std::vector<HistogramBin> garbled = {{0, 2.5, -1}};
    EXPECT_TRUE(contains(error_of([&] { write_histogram_text(out, garbled, "garbled"); }), "negative"));
    EXPECT_TRUE(contains(error_of([&] { write_histogram_csv(out, garbled); }), "negative"));
}

}  // namespace
}  // namespace tact
