// ---------------------------------------------------------------------------
// waveform_test.cpp
// Crossing, charge and window tests
// ---------------------------------------------------------------------------
#include "measure/waveform.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

#include <gtest/gtest.h>

namespace tact {
namespace {

const double nan_value = std::numeric_limits<double>::quiet_NaN();

template <typename Call>
void expect_measure_error(Call&& call, const std::string& part)
{
    try {
        call();
        ADD_FAILURE() << "no error, expected one mentioning '" << part << "'";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

// ---------------------------------------------------------------------------
// Linear capacitor on an ideal ramp
// ---------------------------------------------------------------------------
// The ramp runs from 100 ps to 200 ps. The current steps within 1 fs at
// both ends, which adds about 1e-5 of the charge.
const double ramp_begin = 100e-12;
const double ramp_end   = 200e-12;
const double shoulder   = 1e-15;

struct Ramp {
    Samples pin;
    Samples current;
};

Ramp capacitor_ramp(double capacitance, double vdd, Edge edge)
{
    const double sense   = edge == Edge::Rise ? 1.0 : -1.0;
    const double v_begin = edge == Edge::Rise ? 0.0 : vdd;
    const double amps    = sense * capacitance * vdd / (ramp_end - ramp_begin);

    // uneven steps inside the ramp
    std::vector<double> time = {0, 37e-12, 81e-12, ramp_begin - shoulder, ramp_begin};
    for (int k = 1;; ++k) {
        double step = (2.0 + 9.0 * std::fmod(k * 0.618034, 1.0)) * 1e-12;
        double next = time.back() + step;
        if (next >= ramp_end - 1e-12) break;
        time.push_back(next);
    }
    time.insert(time.end(), {ramp_end, ramp_end + shoulder, 263e-12, 400e-12});

    Ramp ramp;
    for (double t : time) {
        double fraction = std::clamp((t - ramp_begin) / (ramp_end - ramp_begin), 0.0, 1.0);
        bool inside = t >= ramp_begin && t <= ramp_end;
        ramp.pin.time.push_back(t);
        ramp.pin.value.push_back(v_begin + sense * vdd * fraction);
        ramp.current.time.push_back(t);
        ramp.current.value.push_back(inside ? amps : 0.0);
    }
    return ramp;
}

// Unequal percentages per edge, so a swapped threshold moves a crossing
Thresholds test_thresholds()
{
    Thresholds thresholds;
    thresholds.input_rise      = 40;
    thresholds.input_fall      = 60;
    thresholds.slew_lower_rise = 10;
    thresholds.slew_upper_rise = 90;
    thresholds.slew_lower_fall = 20;
    thresholds.slew_upper_fall = 70;
    thresholds.output_rise     = 50;
    thresholds.output_fall     = 50;
    return thresholds;
}

const double test_capacitance = 2e-15;
const double test_vdd         = 1.8;
const double test_start       = 50e-12;

TEST(Charge, LinearCapacitorRampGivesCTimesV)
{
    // 2 fF over 1.8 V is 3.6 fC
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, edge);
        double expected = (edge == Edge::Rise ? 1 : -1) * 3.6e-15;
        double q = charge(ramp.current, 0, 400e-12);
        EXPECT_NEAR(q, expected, 0.005 * 3.6e-15) << edge_name(edge);
    }
}

TEST(Windows, LinearCapacitorRiseGivesCInBothWindows)
{
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Rise);
    Windows w = measure_windows(ramp.pin, ramp.current, test_start, Edge::Rise,
                                test_thresholds(), test_vdd);

    EXPECT_EQ(w.direction, 1);
    EXPECT_NEAR(w.v_start, 0.0, 1e-12);
    EXPECT_NEAR(w.v_threshold, 0.72, 1e-12);
    EXPECT_NEAR(w.t_threshold, 140e-12, 1e-16);
    EXPECT_NEAR(w.t_lower, 110e-12, 1e-16);
    EXPECT_NEAR(w.t_upper, 190e-12, 1e-16);

    // 2 fF x 0.72 V and 2 fF x 1.44 V
    EXPECT_NEAR(w.q_delay, 1.44e-15, 0.005 * 1.44e-15);
    EXPECT_NEAR(w.q_slew, 2.88e-15, 0.005 * 2.88e-15);
    EXPECT_NEAR(w.c_delay, test_capacitance, 0.005 * test_capacitance);
    EXPECT_NEAR(w.c_slew, test_capacitance, 0.005 * test_capacitance);
}

TEST(Windows, LinearCapacitorFallGivesCInBothWindows)
{
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Fall);
    Windows w = measure_windows(ramp.pin, ramp.current, test_start, Edge::Fall,
                                test_thresholds(), test_vdd);

    EXPECT_EQ(w.direction, -1);
    EXPECT_NEAR(w.v_start, 1.8, 1e-12);
    EXPECT_NEAR(w.v_threshold, 1.08, 1e-12);
    EXPECT_NEAR(w.t_threshold, 140e-12, 1e-16);
    EXPECT_NEAR(w.t_upper, 130e-12, 1e-16);
    EXPECT_NEAR(w.t_lower, 180e-12, 1e-16);
    EXPECT_LT(w.t_upper, w.t_lower);

    // charge leaves the pin: -2 fF x 0.72 V and -2 fF x 0.9 V
    EXPECT_NEAR(w.q_delay, -1.44e-15, 0.005 * 1.44e-15);
    EXPECT_NEAR(w.q_slew, -1.8e-15, 0.005 * 1.8e-15);
    EXPECT_NEAR(w.c_delay, test_capacitance, 0.005 * test_capacitance);
    EXPECT_NEAR(w.c_slew, test_capacitance, 0.005 * test_capacitance);
}

// ---------------------------------------------------------------------------
// Window edge checks
// ---------------------------------------------------------------------------
TEST(Windows, PointsInsideTheWindowsAreCounted)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, edge);
        Windows w = measure_windows(ramp.pin, ramp.current, test_start, edge, test_thresholds(), test_vdd);
        const double last = std::max({w.t_threshold, w.t_lower, w.t_upper});
        int expected = 0;
        for (double t : ramp.current.time) expected += t >= test_start && t <= last;
        EXPECT_EQ(w.points, expected) << edge_name(edge);
        EXPECT_GT(w.points, 10) << edge_name(edge);
    }
}

// A run that steps from 40 ps to 300 ps straight over the edge has no point
// in its windows and fails; one more point at 120 ps lets it through.
TEST(Windows, RunWithNoPointInsideTheWindowsFails)
{
    const double amps = test_capacitance * test_vdd / 260e-12;
    Samples pin{{0, 40e-12, 300e-12, 400e-12}, {0, 0, test_vdd, test_vdd}};
    Samples current{{0, 40e-12, 300e-12, 400e-12}, {0, amps, amps, 0}};
    expect_measure_error(
        [&] { measure_windows(pin, current, test_start, Edge::Rise, test_thresholds(), test_vdd); },
        "no accepted time point");

    pin.time.insert(pin.time.begin() + 2, 120e-12);
    pin.value.insert(pin.value.begin() + 2, test_vdd * 80 / 260);
    current.time.insert(current.time.begin() + 2, 120e-12);
    current.value.insert(current.value.begin() + 2, amps);
    const Windows w = measure_windows(pin, current, test_start, Edge::Rise, test_thresholds(), test_vdd);
    EXPECT_EQ(w.points, 1);
}

TEST(Windows, EdgeJustShortOfHalfSupplyFails)
{
    // the pin completes, then ends at 0.49 of vdd
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Rise);
    ramp.pin.value.back() = 0.49 * test_vdd;
    expect_measure_error([&] {
        measure_windows(ramp.pin, ramp.current, test_start, Edge::Rise, test_thresholds(),
                        test_vdd);
    }, "did not complete");

    ramp.pin.value.back() = 0.51 * test_vdd;
    Windows w = measure_windows(ramp.pin, ramp.current, test_start, Edge::Rise,
                                test_thresholds(), test_vdd);
    EXPECT_EQ(w.direction, 1);

    // exactly half is not under half
    ramp.pin.value.back() = 0.5 * test_vdd;
    ASSERT_EQ(ramp.pin.value.back() - value_at(ramp.pin, test_start), 0.5 * test_vdd);
    EXPECT_NO_THROW(measure_windows(ramp.pin, ramp.current, test_start, Edge::Rise, test_thresholds(), test_vdd));
}

TEST(Windows, StepAgainstTheEdgeNameFails)
{
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Rise);
    expect_measure_error([&] {
        measure_windows(ramp.pin, ramp.current, test_start, Edge::Fall, test_thresholds(),
                        test_vdd);
    }, "fall edge: pin stepped up");
}

TEST(Windows, CurrentOfWrongSignFails)
{
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Rise);
    for (double& i : ramp.current.value) i = -i;
    expect_measure_error([&] {
        measure_windows(ramp.pin, ramp.current, test_start, Edge::Rise, test_thresholds(),
                        test_vdd);
    }, "C_delay");
}

TEST(Windows, MissingThresholdFails)
{
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Rise);
    Thresholds thresholds = test_thresholds();
    thresholds.slew_upper_rise = 0;
    expect_measure_error([&] {
        measure_windows(ramp.pin, ramp.current, test_start, Edge::Rise, thresholds, test_vdd);
    }, "slew_upper_threshold_pct_rise");
}

TEST(Windows, StartPastTheThresholdFails)
{
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Rise);
    expect_measure_error([&] {
        measure_windows(ramp.pin, ramp.current, 120e-12, Edge::Rise, test_thresholds(),
                        test_vdd);
    }, "already past");
}

TEST(Windows, CurrentRecordShorterThanWindowFails)
{
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Rise);
    Samples current;
    for (std::size_t k = 0; ramp.current.time[k] < 160e-12; ++k) {
        current.time.push_back(ramp.current.time[k]);
        current.value.push_back(ramp.current.value[k]);
    }
    expect_measure_error([&] {
        measure_windows(ramp.pin, current, test_start, Edge::Rise, test_thresholds(), test_vdd);
    }, "slew window");
}

TEST(Windows, NanInCurrentFails)
{
    Ramp ramp = capacitor_ramp(test_capacitance, test_vdd, Edge::Fall);
    ramp.current.value[10] = nan_value;
    expect_measure_error([&] {
        measure_windows(ramp.pin, ramp.current, test_start, Edge::Fall, test_thresholds(),
                        test_vdd);
    }, "sense current");
}

// ---------------------------------------------------------------------------
// Crossing
// ---------------------------------------------------------------------------
TEST(Crossing, LevelJustPastTheMaximumFailsAndJustInsideIsFound)
{
    const Samples pulse{{0, 1, 2, 3, 4}, {0, 0.5, 1.0, 0.5, 0}};
    expect_measure_error([&] { crossing(pulse, 1.0 + 1e-9, Edge::Rise, -1); },
                         "no rising crossing");
    EXPECT_NEAR(crossing(pulse, 1.0 - 1e-9, Edge::Rise, -1), 2.0, 1e-8);
    EXPECT_DOUBLE_EQ(crossing(pulse, 1.0, Edge::Rise, -1), 2.0);
}

TEST(Crossing, LevelJustPastTheMinimumFailsAndJustInsideIsFound)
{
    const Samples dip{{0, 1, 2, 3, 4}, {1.0, 0.5, 0.2, 0.5, 1.0}};
    expect_measure_error([&] { crossing(dip, 0.2 - 1e-9, Edge::Fall, -1); },
                         "no falling crossing");
    EXPECT_NEAR(crossing(dip, 0.2 + 1e-9, Edge::Fall, -1), 2.0, 1e-8);
    EXPECT_DOUBLE_EQ(crossing(dip, 0.2, Edge::Fall, -1), 2.0);
}

TEST(Crossing, AfterBoundIsHonouredInBothDirections)
{
    const Samples pulses{{0, 1, 2, 3, 4, 5, 6}, {0, 1, 0, 0, 1, 0, 0}};
    EXPECT_DOUBLE_EQ(crossing(pulses, 0.5, Edge::Rise, 0), 0.5);
    EXPECT_DOUBLE_EQ(crossing(pulses, 0.5, Edge::Rise, 0.7), 3.5);
    EXPECT_DOUBLE_EQ(crossing(pulses, 0.5, Edge::Fall, 0), 1.5);
    EXPECT_DOUBLE_EQ(crossing(pulses, 0.5, Edge::Fall, 1.7), 4.5);
    expect_measure_error([&] { crossing(pulses, 0.5, Edge::Rise, 3.6); }, "after");
    expect_measure_error([&] { crossing(pulses, 0.5, Edge::Fall, 4.6); }, "after");
}

// ---------------------------------------------------------------------------
// Interpolated window edges
// ---------------------------------------------------------------------------
TEST(Charge, WindowEdgesInterpolatedInsideAnInterval)
{
    // i(0.5) = 2 and i(2) = 3, so q = 0.5 x (2 + 4) / 2 + 1 x (4 + 3) / 2 = 5
    const Samples current{{0, 1, 3}, {0, 4, 2}};
    EXPECT_DOUBLE_EQ(charge(current, 0.5, 2.0), 5.0);

    // both edges in one interval: i(1.5) = 3.5, i(2.5) = 2.5
    EXPECT_DOUBLE_EQ(charge(current, 1.5, 2.5), 3.0);

    EXPECT_DOUBLE_EQ(value_at(current, 2.0), 3.0);

    // (0.9 - 0.4) / (1.2 - 0.4) of the way from 1 to 3
    const Samples pin{{0, 1, 3}, {0, 0.4, 1.2}};
    EXPECT_DOUBLE_EQ(crossing(pin, 0.9, Edge::Rise, 0), 2.25);
}

TEST(Charge, VaryingCurrentOnUnequalSteps)
{
    // Window 4..62 ps, with i(4 ps) = 8 uA and i(62 ps) = 10 - 12 / 30 x 10 = 6 uA.
    // Trapezoids in uA x ps:
    //   4..10     (8 + 20) / 2 x 6    =   84
    //   10..25    (20 + 50) / 2 x 15  =  525
    //   25..30    (50 + 40) / 2 x 5   =  225
    //   30..50    (40 + 10) / 2 x 20  =  500
    //   50..62    (10 + 6) / 2 x 12   =   96
    // The sum is 1430 uA x ps, or 1.43 fC. A left-rectangle rule gives 1518,
    // a right-rectangle rule 1342, and partial intervals taken at the mean
    // current of their whole interval give 1370.
    const double ps = 1e-12;
    const double uA = 1e-6;
    const Samples current{{0,  10 * ps, 25 * ps, 30 * ps, 50 * ps, 80 * ps},
                          {0,  20 * uA, 50 * uA, 40 * uA, 10 * uA, 0}};
    EXPECT_NEAR(charge(current, 4 * ps, 62 * ps), 1.43e-15, 1e-4 * 1.43e-15);
}

// ---------------------------------------------------------------------------
// Garbled input
// ---------------------------------------------------------------------------
TEST(Garbled, EmptySamplesFail)
{
    const Samples empty;
    expect_measure_error([&] { value_at(empty, 0); }, "points");
    expect_measure_error([&] { crossing(empty, 0.5, Edge::Rise, 0); }, "points");
    expect_measure_error([&] { charge(empty, 0, 1); }, "points");
}

TEST(Garbled, SinglePointFails)
{
    const Samples single{{0}, {1}};
    expect_measure_error([&] { value_at(single, 0); }, "at least 2");
}

TEST(Garbled, LengthMismatchFails)
{
    const Samples mismatched{{0, 1, 2}, {0, 1}};
    expect_measure_error([&] { charge(mismatched, 0, 1); }, "3 time points but 2 values");
}

TEST(Garbled, NonIncreasingTimeFails)
{
    const Samples repeated{{0, 1, 1, 2}, {0, 1, 1, 0}};
    const Samples reversed{{0, 2, 1, 3}, {0, 1, 1, 0}};
    expect_measure_error([&] { value_at(repeated, 0.5); }, "does not increase");
    expect_measure_error([&] { charge(reversed, 0, 3); }, "does not increase");
}

TEST(Garbled, NanFails)
{
    const Samples nan_in_value{{0, 1, 2}, {0, nan_value, 0}};
    const Samples nan_in_time{{0, nan_value, 2}, {0, 1, 0}};
    const Samples clean{{0, 1, 2}, {0, 1, 0}};
    expect_measure_error([&] { charge(nan_in_value, 0, 2); }, "not finite");
    expect_measure_error([&] { crossing(nan_in_time, 0.5, Edge::Rise, 0); }, "not finite");
    expect_measure_error([&] { value_at(clean, nan_value); }, "outside");
    expect_measure_error([&] { charge(clean, 0, nan_value); }, "window");
    expect_measure_error([&] { crossing(clean, nan_value, Edge::Rise, 0); }, "level");
}

TEST(Garbled, WindowOutsideTheRecordFails)
{
    const Samples current{{1, 2, 3}, {1, 1, 1}};
    expect_measure_error([&] { charge(current, 0.999, 2); }, "window");
    expect_measure_error([&] { charge(current, 2, 3.001); }, "window");
    expect_measure_error([&] { charge(current, 2, 2); }, "window");
    expect_measure_error([&] { charge(current, 2.5, 1.5); }, "window");
    expect_measure_error([&] { value_at(current, 3.001); }, "outside");
    EXPECT_DOUBLE_EQ(charge(current, 1, 3), 2.0);
}

}  // namespace
}  // namespace tact
