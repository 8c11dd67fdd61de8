// ---------------------------------------------------------------------------
// ring_period_test.cpp
// Ring period on made-up waveforms
// ---------------------------------------------------------------------------
#include "ring/transistor.h"

#include <cmath>
#include <limits>
#include <string>

#include <gtest/gtest.h>

namespace tact {
namespace {

// Triangle wave between 0 and vdd with the given period, sampled on unevenly
// spaced points whose gaps cycle through 0.7, 1.9, 1.1 and 2.6 ps. Every
// crossing of vdd/2 lies between two points of one straight flank, so linear
// interpolation finds it exactly.
Samples triangle(double period, double vdd, double stop)
{
    const double gaps[] = {0.7e-12, 1.9e-12, 1.1e-12, 2.6e-12};
    Samples samples;
    double t = 0;
    for (int k = 0; t <= stop; ++k) {
        const double phase = std::fmod(t, period) / period;
        samples.time.push_back(t);
        samples.value.push_back(phase < 0.5 ? 2 * vdd * phase : 2 * vdd * (1 - phase));
        t += gaps[k % 4];
    }
    return samples;
}

// Rising flanks cross vdd/2 at a quarter of each period, from 0.25 periods on
TEST(RingPeriod, KnownPeriodOnUnevenPoints)
{
    const double period = 837.3e-12;
    const Samples node = triangle(period, 1.8, 14 * period);
    const auto rising = level_crossings(node, 0.9, Edge::Rise);
    ASSERT_EQ(rising.size(), 14u);
    EXPECT_NEAR(rising.front(), 0.25 * period, 1e-18);
    EXPECT_NEAR(ring_period(node, 0.9, "inv_1", "tt_025C_1v80"), period, 1e-18);
}

// The 11th crossing is at 10.25 periods, so a stop of 10.5 periods holds 11
// crossings and one of 10 periods holds 10
TEST(RingPeriod, ElevenCrossingsPassAndTenFail)
{
    const double period = 580e-12;
    const Samples eleven = triangle(period, 1.2, 10.5 * period);
    ASSERT_EQ(level_crossings(eleven, 0.6, Edge::Rise).size(), 11u);
    EXPECT_NEAR(ring_period(eleven, 0.6, "inv_1", "typ_1p20V_25C"), period, 1e-18);

    const Samples ten = triangle(period, 1.2, 10 * period);
    ASSERT_EQ(level_crossings(ten, 0.6, Edge::Rise).size(), 10u);
    try {
        ring_period(ten, 0.6, "a221oi_1", "slow_1p08V_125C");
        FAIL() << "10 rising crossings gave a period";
    } catch (const MeasureError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("a221oi_1"), std::string::npos) << message;
        EXPECT_NE(message.find("slow_1p08V_125C"), std::string::npos) << message;
    }
}

TEST(RingPeriod, FlatNodeFails)
{
    Samples flat;
    for (int k = 0; k < 100; ++k) {
        flat.time.push_back(k * 1e-12);
        flat.value.push_back(0.2);
    }
    EXPECT_THROW(ring_period(flat, 0.9, "inv_1", "tt_025C_1v80"), MeasureError);
}

TEST(RingPeriod, GarbledWaveformsFail)
{
    EXPECT_THROW(ring_period(Samples{}, 0.9, "inv_1", "tt_025C_1v80"), MeasureError);

    Samples backwards = triangle(100e-12, 1.8, 1.5e-9);
    std::swap(backwards.time[40], backwards.time[41]);
    EXPECT_THROW(ring_period(backwards, 0.9, "inv_1", "tt_025C_1v80"), MeasureError);

    Samples short_values = triangle(100e-12, 1.8, 1.5e-9);
    short_values.value.pop_back();
    EXPECT_THROW(ring_period(short_values, 0.9, "inv_1", "tt_025C_1v80"), MeasureError);

    Samples not_finite = triangle(100e-12, 1.8, 1.5e-9);
    not_finite.value[100] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(ring_period(not_finite, 0.9, "inv_1", "tt_025C_1v80"), MeasureError);

    const Samples good = triangle(100e-12, 1.8, 1.5e-9);
    EXPECT_THROW(ring_period(good, std::numeric_limits<double>::infinity(), "inv_1", "tt_025C_1v80"), MeasureError);
}

}  // namespace
}  // namespace tact
