// ---------------------------------------------------------------------------
// steps_test.cpp
// Window step comparison against the fine run
// ---------------------------------------------------------------------------
#include "audit/steps.h"

#include <algorithm>

#include <gtest/gtest.h>

#include "expect.h"

namespace tact {
namespace {

const double fC = 1e-15;
const std::string kit = "sg13g2";
const std::string corner = "typ_1p20V_25C";

Record record(const std::string& state, double q_delay, int points = 40)
{
    Record r;
    r.kit = kit;
    r.corner = corner;
    r.cell = "sg13g2_sdfrbpq_1";
    r.pin = "D";
    r.edge = Edge::Rise;
    r.state = state;
    r.state_class = StateClass::Holding;
    r.verified = true;
    r.windows.q_delay = q_delay;
    r.windows.c_delay = q_delay / 0.6;
    r.windows.c_slew = q_delay / 0.6;
    r.windows.direction = 1;
    r.windows.points = points;
    return r;
}

const std::vector<StepPinEdge> d_rise = {{"sg13g2_sdfrbpq_1", "D", Edge::Rise}};
const std::string d_rise_key = "tact:step:sg13g2/typ_1p20V_25C/sg13g2_sdfrbpq_1/D/rise";

std::vector<Record> fine_pair() { return {record("CLK=0 IQ=0", 1.000 * fC, 160), record("CLK=0 IQ=1", 2.000 * fC, 170)}; }

bool has_problem(const StepComparison& comparison, const std::string& part)
{
    return std::any_of(comparison.problems.begin(), comparison.problems.end(),
                       [&](const std::string& problem) { return contains(problem, part); });
}

// ---------------------------------------------------------------------------
// Worst state and limit
// ---------------------------------------------------------------------------
TEST(Steps, WorstStateIsTakenInBothOrders)
{
    std::vector<Record> window = {record("CLK=0 IQ=0", 1.0005 * fC), record("CLK=0 IQ=1", 1.9984 * fC)};
    for (int order = 0; order < 2; ++order) {
        if (order) std::reverse(window.begin(), window.end());
        const StepComparison comparison = compare_steps(kit, corner, d_rise, window, fine_pair(), {});
        ASSERT_EQ(comparison.rows.size(), 1u);
        const StepRow& row = comparison.rows.front();
        EXPECT_EQ(row.state, "CLK=0 IQ=1");
        EXPECT_NEAR(row.worst, -0.0008, 1e-12);
        EXPECT_EQ(row.states, 2);
        EXPECT_EQ(row.points, 80);
        EXPECT_EQ(row.fine_points, 330);
        EXPECT_FALSE(row.miss);
        EXPECT_TRUE(comparison.problems.empty());

        // written value is the larger state of each run
        EXPECT_NEAR(row.written, -0.0008, 1e-12);
    }
}

TEST(Steps, JustPastTheLimitIsAMissThatMustBeListed)
{
    const std::vector<Record> window = {record("CLK=0 IQ=0", 1.00101 * fC), record("CLK=0 IQ=1", 2.000 * fC)};
    const StepComparison unlisted = compare_steps(kit, corner, d_rise, window, fine_pair(), {});
    ASSERT_EQ(unlisted.rows.size(), 1u);
    EXPECT_TRUE(unlisted.rows.front().miss);
    EXPECT_TRUE(has_problem(unlisted, d_rise_key + " is not listed"));

    const StepComparison listed = compare_steps(kit, corner, d_rise, window, fine_pair(),
                                                {{d_rise_key, "window step 0.101 % from the fine run", 7}});
    EXPECT_TRUE(listed.rows.front().miss);
    EXPECT_TRUE(listed.problems.empty());

    const std::vector<Record> inside = {record("CLK=0 IQ=0", 1.00099 * fC), record("CLK=0 IQ=1", 2.000 * fC)};
    EXPECT_FALSE(compare_steps(kit, corner, d_rise, inside, fine_pair(), {}).rows.front().miss);
}

TEST(Steps, ListedPinEdgeThatAgreesMustBeRemoved)
{
    const StepComparison comparison = compare_steps(kit, corner, d_rise, fine_pair(), fine_pair(),
                                                    {{d_rise_key, "window step 0.2 % from the fine run", 3}});
    EXPECT_TRUE(has_problem(comparison, "must be removed"));
}

// ---------------------------------------------------------------------------
// Missing and garbled input
// ---------------------------------------------------------------------------
TEST(Steps, MissingPinEdgeFails)
{
    const std::vector<StepPinEdge> both = {{"sg13g2_sdfrbpq_1", "D", Edge::Rise},
                                           {"sg13g2_sdfrbpq_1", "D", Edge::Fall}};
    const StepComparison comparison = compare_steps(kit, corner, both, fine_pair(), fine_pair(), {});
    EXPECT_TRUE(has_problem(comparison, "D fall: no record in the window-step run"));
    EXPECT_TRUE(has_problem(comparison, "D fall: no record in the fine run"));
    EXPECT_EQ(comparison.rows.size(), 1u);
}

TEST(Steps, StateOfOneRunOnlyFails)
{
    const std::vector<Record> window = {record("CLK=0 IQ=0", 1.0 * fC)};
    EXPECT_TRUE(has_problem(compare_steps(kit, corner, d_rise, window, fine_pair(), {}),
                            "'CLK=0 IQ=1' is missing from the window-step run"));
    EXPECT_TRUE(has_problem(compare_steps(kit, corner, d_rise, fine_pair(), window, {}),
                            "'CLK=0 IQ=1' is missing from the fine run"));
}

TEST(Steps, UnverifiedOrRepeatedStateFails)
{
    std::vector<Record> window = fine_pair();
    window.back().verified = false;
    EXPECT_TRUE(has_problem(compare_steps(kit, corner, d_rise, window, fine_pair(), {}), "not verified"));

    window = fine_pair();
    window.push_back(window.front());
    EXPECT_TRUE(has_problem(compare_steps(kit, corner, d_rise, window, fine_pair(), {}), "twice"));
}

TEST(Steps, RowNamingNoComparedPinEdgeFails)
{
    const StepComparison comparison =
        compare_steps(kit, corner, d_rise, fine_pair(), fine_pair(),
                      {{"tact:step:sg13g2/typ_1p20V_25C/sg13g2_nor2_2/A/rise", "window step 0.2 % off", 9}});
    EXPECT_TRUE(has_problem(comparison, "signoff/pending:9"));
}

}  // namespace
}  // namespace tact
