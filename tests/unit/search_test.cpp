// ---------------------------------------------------------------------------
// search_test.cpp
// Capacitance search against model delay functions
// ---------------------------------------------------------------------------
#include "audit/search.h"

#include <cmath>
#include <functional>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "expect.h"

namespace tact {
namespace {

constexpr double aF = 1e-18;
constexpr double fF = 1e-15;
constexpr double ps = 1e-12;

// Delay model that counts its own evaluations
struct Counted {
    std::function<double(double)> model;
    int calls = 0;

    std::function<double(double)> function()
    {
        return [this](double capacitance) {
            ++calls;
            return model(capacitance);
        };
    }
};

std::string search_error(const std::function<double(double)>& delay_of, double target, double start,
                         const SearchLimits& limits = {})
{
    try {
        search_capacitance(delay_of, target, start, limits);
    } catch (const SearchError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no SearchError";
    return "";
}

std::function<double(double)> linear(double intercept, double slope)
{
    return [=](double capacitance) { return intercept + slope * capacitance; };
}

void expect_rising_points(const SearchResult& result)
{
    ASSERT_EQ(result.points.size(), static_cast<size_t>(result.runs));
    for (const auto& [low, low_delay] : result.points)
        for (const auto& [high, high_delay] : result.points) {
            if (low < high) {
                EXPECT_LE(low_delay, high_delay);
            }
        }
}

// ---------------------------------------------------------------------------
// Convergence
// ---------------------------------------------------------------------------
TEST(SearchConverges, LinearDelayFromBothSides)
{
    // 10 ps + 2 ps/fF gives 16 ps at exactly 3 fF
    const auto delay_of = linear(10 * ps, 2 * ps / fF);
    for (double start : {1 * fF, 10 * fF}) {
        SCOPED_TRACE(start / fF);
        const SearchResult result = search_capacitance(delay_of, 16 * ps, start);
        EXPECT_NEAR(result.capacitance, 3 * fF, 1e-6 * fF);
        EXPECT_NEAR(result.delay, 16 * ps, 5e-4 * 16 * ps);
        EXPECT_DOUBLE_EQ(result.points.front().first, start);
        EXPECT_LE(result.runs, 20);
        expect_rising_points(result);
    }

    // 1 fF grows to 1.5, 2.25 and 3.375 fF, then one secant step lands on 3 fF
    EXPECT_EQ(search_capacitance(delay_of, 16 * ps, 1 * fF).runs, 5);

    // 10 fF shrinks to 6.67, 4.44 and 2.96 fF, then one secant step
    EXPECT_EQ(search_capacitance(delay_of, 16 * ps, 10 * fF).runs, 5);
}

TEST(SearchConverges, SmoothNonlinearDelayFromBothSides)
{
    // 8 ps + 6 ps * ln(1 + C / 1 fF). At 3 fF the slope is 1.5 ps/fF, so the
    // 0.05 % delay tolerance (8.2 fs) allows 5.4 aF, 0.18 % of the answer.
    const auto delay_of = [](double capacitance) { return 8 * ps + 6 * ps * std::log1p(capacitance / fF); };
    const double target = delay_of(3 * fF);
    for (double start : {0.5 * fF, 20 * fF}) {
        SCOPED_TRACE(start / fF);
        const SearchResult result = search_capacitance(delay_of, target, start);
        EXPECT_LE(std::fabs(result.delay - target), 5e-4 * target);
        EXPECT_DOUBLE_EQ(result.delay, delay_of(result.capacitance));
        EXPECT_NEAR(result.capacitance, 3 * fF, 0.002 * 3 * fF);
        EXPECT_LE(result.runs, 20);
        expect_rising_points(result);
    }
}

// ---------------------------------------------------------------------------
// Run limit
// ---------------------------------------------------------------------------
// Delay of 10 ps/fF through the origin, searched from 1 aF. The bracket
// grows by 1.5 per run, so an answer between 1.5^(k-1) and 1.5^k aF takes
// the start, k growth runs and one exact secant step.
TEST(SearchRunLimit, TwentyRunsConvergeAndNineteenDoNot)
{
    Counted model{linear(0, 10 * ps / fF)};

    // 1.5^17 = 985 aF < 1200 aF <= 1.5^18 = 1478 aF
    const SearchResult result = search_capacitance(model.function(), 12 * ps, 1 * aF);
    EXPECT_EQ(result.runs, 20);
    EXPECT_LE(result.runs, 20);
    EXPECT_EQ(model.calls, 20);
    EXPECT_NEAR(result.capacitance, 1.2 * fF, 1e-6 * fF);

    SearchLimits tight;
    tight.max_runs = 19;
    model.calls = 0;
    const std::string message = search_error(model.function(), 12 * ps, 1 * aF, tight);
    EXPECT_TRUE(contains(message, "19 runs")) << message;
    EXPECT_EQ(model.calls, 19);
}

TEST(SearchRunLimit, NineteenRunCase)
{
    // 1.5^16 = 657 aF < 800 aF <= 1.5^17 = 985 aF
    const SearchResult result = search_capacitance(linear(0, 10 * ps / fF), 8 * ps, 1 * aF);
    EXPECT_EQ(result.runs, 19);
    EXPECT_NEAR(result.capacitance, 0.8 * fF, 1e-6 * fF);
}

TEST(SearchRunLimit, TwentyOneRunCaseFails)
{
    // 1.5^18 = 1478 aF < 2000 aF <= 1.5^19 = 2217 aF needs 21 runs
    Counted model{linear(0, 10 * ps / fF)};
    const std::string message = search_error(model.function(), 20 * ps, 1 * aF);
    EXPECT_TRUE(contains(message, "did not converge in 20 runs")) << message;
    EXPECT_EQ(model.calls, 20);
}

// ---------------------------------------------------------------------------
// Delay that falls as the load grows
// ---------------------------------------------------------------------------
TEST(SearchOrder, DelayFallingWhileGrowingFails)
{
    // 10 ps/fF up to 2 fF, then a flat 5 ps: 1.5 fF gives 15 ps, 2.25 fF 5 ps
    const auto delay_of = [](double c) { return c < 2 * fF ? 10 * ps * c / fF : 5 * ps; };
    const std::string message = search_error(delay_of, 30 * ps, 1 * fF);
    EXPECT_TRUE(contains(message, "falls")) << message;
}

TEST(SearchOrder, DelayFallingWhileShrinkingFails)
{
    // 10 ps at 1 fF, 15 ps at 0.67 fF
    const auto delay_of = [](double c) { return 10 * ps * fF / c; };
    const std::string message = search_error(delay_of, 5 * ps, 1 * fF);
    EXPECT_TRUE(contains(message, "falls")) << message;
}

TEST(SearchOrder, DipInsideBracketFails)
{
    // Bracket 3 fF (30 ps) to 4.5 fF (45 ps); the secant step lands on
    // 4 fF, where the dip gives 25 ps.
    const auto delay_of = [](double c) {
        if (c > 3.9 * fF && c < 4.1 * fF) return 25 * ps;
        return 10 * ps * c / fF;
    };
    Counted model{delay_of};
    const std::string message = search_error(model.function(), 40 * ps, 2 * fF);
    EXPECT_TRUE(contains(message, "falls")) << message;
    EXPECT_EQ(model.calls, 4);
}

// ---------------------------------------------------------------------------
// Target out of reach
// ---------------------------------------------------------------------------
TEST(SearchReach, SaturatingDelayStopsAtRunLimit)
{
    // never above 20 ps
    Counted model{[](double c) { return 20 * ps * c / (c + 1 * fF); }};
    const std::string message = search_error(model.function(), 25 * ps, 1 * fF);
    EXPECT_TRUE(contains(message, "did not converge")) << message;
    EXPECT_EQ(model.calls, 20);

    SearchLimits short_limit;
    short_limit.max_runs = 5;
    model.calls = 0;
    search_error(model.function(), 25 * ps, 1 * fF, short_limit);
    EXPECT_EQ(model.calls, 5);
}

TEST(SearchReach, TargetBelowIntrinsicDelayStopsAtRunLimit)
{
    // never below 10 ps, however small the load
    Counted model{linear(10 * ps, 1 * ps / fF)};
    const std::string message = search_error(model.function(), 5 * ps, 1 * fF);
    EXPECT_TRUE(contains(message, "did not converge")) << message;
    EXPECT_EQ(model.calls, 20);
}

// ---------------------------------------------------------------------------
// Garbled inputs
// ---------------------------------------------------------------------------
TEST(SearchInput, NonFiniteDelayFails)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();

    const std::string first = search_error([=](double) { return nan; }, 10 * ps, 1 * fF);
    EXPECT_TRUE(contains(first, "finite")) << first;

    // NaN once the bracket grows past 2 fF
    const auto later = [=](double c) { return c > 2 * fF ? nan : 1 * ps * c / fF; };
    const std::string grown = search_error(later, 10 * ps, 1 * fF);
    EXPECT_TRUE(contains(grown, "finite")) << grown;

    const std::string infinite = search_error([=](double) { return inf; }, 10 * ps, 1 * fF);
    EXPECT_TRUE(contains(infinite, "finite")) << infinite;
}

TEST(SearchInput, NonPositiveTargetOrStartFails)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    Counted model{linear(10 * ps, 2 * ps / fF)};

    for (double target : {0.0, -16 * ps, nan, inf}) {
        SCOPED_TRACE(target);
        const std::string message = search_error(model.function(), target, 1 * fF);
        EXPECT_TRUE(contains(message, "target")) << message;
    }
    for (double start : {0.0, -1 * fF, nan, inf}) {
        SCOPED_TRACE(start);
        const std::string message = search_error(model.function(), 16 * ps, start);
        EXPECT_TRUE(contains(message, "start")) << message;
    }
    EXPECT_EQ(model.calls, 0);
}

// ---------------------------------------------------------------------------
// Tolerance
// ---------------------------------------------------------------------------
// Delay through the origin whose value at the 2 fF start is off by `offset`
std::function<double(double)> first_off(double target, double offset)
{
    return [=](double c) { return target * (1 + offset) * c / (2 * fF); };
}

TEST(SearchTolerance, FirstRunWithinPointZeroFourNinePercentIsAccepted)
{
    const double target = 20 * ps;
    for (double offset : {4.9e-4, -4.9e-4}) {
        SCOPED_TRACE(offset);
        const SearchResult result = search_capacitance(first_off(target, offset), target, 2 * fF);
        EXPECT_EQ(result.runs, 1);
        EXPECT_DOUBLE_EQ(result.capacitance, 2 * fF);
        EXPECT_DOUBLE_EQ(result.delay, target * (1 + offset));
    }
}

TEST(SearchTolerance, FirstRunOffByPointZeroFiveOnePercentSearchesOn)
{
    // one bracket run past the start, then an exact secant step
    const double target = 20 * ps;
    for (double offset : {5.1e-4, -5.1e-4}) {
        SCOPED_TRACE(offset);
        const SearchResult result = search_capacitance(first_off(target, offset), target, 2 * fF);
        EXPECT_EQ(result.runs, 3);
        EXPECT_NEAR(result.capacitance, 2 * fF / (1 + offset), 1e-9 * fF);
        EXPECT_NEAR(result.delay, target, 1e-9 * ps);
    }
}

}  // namespace
}  // namespace tact
