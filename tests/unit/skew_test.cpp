// ---------------------------------------------------------------------------
// skew_test.cpp
// Skew grid, placement, range and gate figure
// ---------------------------------------------------------------------------
#include "audit/skew.h"

#include <cmath>
#include <functional>
#include <optional>
#include <sstream>

#include <gtest/gtest.h>

#include "engine/harness.h"
#include "expect.h"

namespace tact {
namespace {

const double fF = 1e-15;
const double ps = 1e-12;

SkewGrid grid13() { return {13, 3, 0.5 * ps, 16}; }

// Sweep with C_delay rising from 17 fF by 0.1 fF a step
SkewSweep sweep13()
{
    SkewSweep sweep;
    sweep.kit = "sky130hd";
    sweep.corner = "tt_025C_1v80";
    sweep.cell = "sky130_fd_sc_hd__nor2_8";
    sweep.pin = "A";
    sweep.side = "B";
    sweep.state = "B=0";
    sweep.edge = Edge::Rise;
    sweep.transition = 200 * ps;
    sweep.single_c_delay = 17.5 * fF;
    sweep.single_c_slew = 20.5 * fF;
    for (int k = 0; k < 13; ++k)
        sweep.points.push_back({k, (k - 6) * 100 * ps, (k - 6) * 100 * ps, (k - 6) * 100 * ps, (17 + 0.1 * k) * fF,
                                20 * fF, 2});
    return sweep;
}

KitSkew judged()
{
    KitSkew skew;
    skew.cells = {"sky130_fd_sc_hd__nor2_8"};
    skew.figure_cell = "sky130_fd_sc_hd__nor2_8";
    skew.figure_pin = "A";
    skew.figure_edge = "rise";
    skew.predicted = "larger";
    skew.min_pct = 1;
    return skew;
}

// ---------------------------------------------------------------------------
// Grid
// ---------------------------------------------------------------------------
TEST(SkewGrid, FirstAndLastStepsAtThreeTransitionsAndZeroInTheMiddle)
{
    const auto targets = skew_targets(grid13(), 231.1 * ps);
    ASSERT_EQ(targets.size(), 13u);
    EXPECT_DOUBLE_EQ(targets.front(), -3 * 231.1 * ps);
    EXPECT_DOUBLE_EQ(targets.back(), 3 * 231.1 * ps);
    EXPECT_EQ(targets[6], 0.0);
    EXPECT_DOUBLE_EQ(targets[7] - targets[6], 0.5 * 231.1 * ps);
}

TEST(SkewGrid, ReadFromTheSkewDeck)
{
    const std::string path = std::string(TACT_SOURCE_DIR) + "/decks/skew.sp";
    const SkewGrid grid = read_skew_grid(read_text_file(path), path);
    EXPECT_EQ(grid.steps, 13);
    EXPECT_EQ(grid.span, 3);
    EXPECT_GT(grid.tolerance, 0);

    // zero skew must be placed within one time step of the harness
    const HarnessTiming timing = read_harness_timing(read_text_file(path), path);
    EXPECT_LE(grid.tolerance, timing.step);
    EXPECT_FALSE(timing.sequence);
}

TEST(SkewGrid, EvenOrMissingStepCountFails)
{
    const std::string even = ".param tact_skew_steps = 12\n.param tact_skew_span = 3\n"
                             ".param tact_skew_tolerance = 0.5p\n.param tact_skew_runs = 16\n";
    EXPECT_TRUE(contains(error_of([&] { read_skew_grid(even, "even.sp"); }), "odd"));
    const std::string missing = ".param tact_skew_steps = 13\n.param tact_skew_tolerance = 0.5p\n"
                                ".param tact_skew_runs = 16\n";
    const std::string message = error_of([&] { read_skew_grid(missing, "missing.sp"); });
    EXPECT_TRUE(contains(message, "missing.sp")) << message;
    EXPECT_TRUE(contains(message, "tact_skew_span")) << message;
    const std::string garbled = ".param tact_skew_steps = 13x\n";
    EXPECT_TRUE(contains(error_of([&] { read_skew_grid(garbled, "garbled.sp"); }), "garbled.sp:1"));
}

TEST(SkewGrid, NoTransitionFails)
{
    EXPECT_TRUE(contains(error_of([] { skew_targets(grid13(), 0); }), "not positive"));
}

// ---------------------------------------------------------------------------
// Placement
// ---------------------------------------------------------------------------
TEST(SkewPlacement, FlatSkewIsBracketedAndPlaced)
{
    // skew moves at a tenth of the offset past 100 ps, as near an output edge
    int calls = 0;
    double last = 0;
    auto skew_of = [&](double offset) {
        ++calls;
        last = offset;
        return offset < 100 * ps ? offset - 20 * ps : 80 * ps + 0.1 * (offset - 100 * ps);
    };
    const SkewPlacement placed = place_skew(skew_of, 85 * ps, 90 * ps, grid13());
    EXPECT_NEAR(placed.skew, 85 * ps, 0.5 * ps);
    EXPECT_NEAR(placed.offset, 150 * ps, 5 * ps);
    EXPECT_EQ(placed.runs, calls);
    EXPECT_EQ(placed.offset, last) << "the accepted run must be the last one";
}

TEST(SkewPlacement, JustPastTheToleranceTakesAnotherRun)
{
    auto skew_of = [](double offset) { return offset; };
    EXPECT_EQ(place_skew(skew_of, 0, 0.49 * ps, grid13()).runs, 1);
    EXPECT_EQ(place_skew(skew_of, 0, 0.51 * ps, grid13()).runs, 2);
}

TEST(SkewPlacement, SkewThatNeverMovesFails)
{
    auto skew_of = [](double) { return 10 * ps; };
    const std::string message = error_of([&] { place_skew(skew_of, 0, 0, grid13()); });
    EXPECT_TRUE(contains(message, "not placed")) << message;
    EXPECT_TRUE(contains(message, "16 runs")) << message;
}

TEST(SkewPlacement, FailedRunFails)
{
    auto skew_of = [](double) -> double { throw std::runtime_error("side input B does not cross"); };
    EXPECT_TRUE(contains(error_of([&] { place_skew(skew_of, 0, 0, grid13()); }), "does not cross"));
}

// Every step of the grid from -600 to +600 ps in order, each from the guess
// of the steps before, with the runs of each
std::vector<SkewPlacement> sweep_in_order(const std::function<double(double)>& skew_of, double lead)
{
    std::vector<SkewPlacement> placed;
    for (int k = 0; k < 13; ++k) {
        const double target = (k - 6) * 100 * ps;
        int calls = 0;
        double last = 0;
        auto counted = [&](double offset) {
            ++calls;
            last = offset;
            return skew_of(offset);
        };
        std::optional<SkewPlacement> before;
        if (!placed.empty()) before = placed.back();
        const SkewPlacement step =
            place_skew(counted, target, first_skew_offset(placed, target, lead), grid13(), before);
        EXPECT_NEAR(step.skew, target, 0.5 * ps) << "step " << k;
        EXPECT_EQ(step.offset, last) << "step " << k << ": the accepted run must be the last one";
        EXPECT_EQ(step.runs, calls) << "step " << k;
        placed.push_back(step);
    }
    return placed;
}

TEST(SkewGuess, FirstStepFromTheSingleInputLeadThenFromThePlacedSteps)
{
    EXPECT_DOUBLE_EQ(first_skew_offset({}, 100 * ps, 7 * ps), 107 * ps);
    EXPECT_DOUBLE_EQ(first_skew_offset({{-90 * ps, -100 * ps, 2}}, 0, 7 * ps), 10 * ps);
    EXPECT_DOUBLE_EQ(first_skew_offset({{-200 * ps, -200 * ps, 1}, {-90 * ps, -100 * ps, 2}}, 0, 7 * ps), 15 * ps);
}

TEST(SkewGuess, UnequalLeadsInBothOrdersMoveOnByHalfTheChange)
{
    const std::vector<SkewPlacement> rising = {{-196 * ps, -200 * ps, 1}, {-90 * ps, -100 * ps, 1}};
    const std::vector<SkewPlacement> falling = {{-190 * ps, -200 * ps, 1}, {-96 * ps, -100 * ps, 1}};
    EXPECT_NEAR(first_skew_offset(rising, 0, 0), 13 * ps, 1e-6 * ps);
    EXPECT_NEAR(first_skew_offset(falling, 0, 0), 1 * ps, 1e-6 * ps);
}

TEST(SkewGuess, DriftingLeadLandsAtOnce)
{
    // The lead drifts by 0.6 ps a step, which one for one would miss by
    auto skew_of = [](double offset) { return 0.994 * offset - 3 * ps; };
    const double lead = (-600 * ps + 3 * ps) / 0.994 + 600 * ps;
    const auto placed = sweep_in_order(skew_of, lead);
    EXPECT_EQ(placed[0].runs, 1);
    EXPECT_EQ(placed[1].runs, 2);
    for (int k = 2; k < 13; ++k) EXPECT_EQ(placed[k].runs, 1) << "step " << k;
}

TEST(SkewGuess, FirstRunPastTheTargetIsBracketedByTheStepBefore)
{
    auto skew_of = [](double offset) { return 1.5 * offset; };
    const SkewPlacement placed = place_skew(skew_of, 100 * ps, 100 * ps, grid13(), SkewPlacement{0, 0, 1});
    EXPECT_NEAR(placed.skew, 100 * ps, 0.5 * ps);
    EXPECT_EQ(placed.runs, 2);
}

TEST(SkewGuess, FirstRunShortOfTheTargetStillBrackets)
{
    // the step before lies on the same side, and the skew flattens past 100 ps
    auto skew_of = [](double offset) {
        return offset < 100 * ps ? offset - 20 * ps : 80 * ps + 0.1 * (offset - 100 * ps);
    };
    const SkewPlacement placed = place_skew(skew_of, 85 * ps, 90 * ps, grid13(), SkewPlacement{0, -20 * ps, 1});
    EXPECT_NEAR(placed.skew, 85 * ps, 0.5 * ps);
    EXPECT_GE(placed.runs, 4);
}

TEST(SkewGuess, UnequalSlopesInBothOrdersArePlaced)
{
    auto steep_then_flat = [](double offset) { return offset < 0 ? 1.7 * offset : 0.4 * offset; };
    auto flat_then_steep = [](double offset) { return offset < 0 ? 0.4 * offset : 1.7 * offset; };
    for (const auto& placed : {sweep_in_order(steep_then_flat, 600 * ps - 600 * ps / 1.7),
                               sweep_in_order(flat_then_steep, 600 * ps - 600 * ps / 0.4)}) {
        int runs = 0;
        for (size_t k = 1; k < placed.size(); ++k) {
            EXPECT_GT(placed[k].offset, placed[k - 1].offset);
            runs += placed[k].runs;
        }
        EXPECT_LE(runs, 12 * 4);
    }
}

// ---------------------------------------------------------------------------
// Range
// ---------------------------------------------------------------------------
TEST(SkewRange, UnequalValuesInBothOrdersGiveTheSameEnds)
{
    SkewSweep forward = sweep13();
    forward.points[2].c_delay = 16.1 * fF;
    forward.points[9].c_delay = 21.3 * fF;
    SkewSweep backward = forward;
    std::swap(backward.points[2].c_delay, backward.points[9].c_delay);
    for (const SkewSweep* sweep : {&forward, &backward}) {
        const SkewRange range = delay_range(*sweep, 13, 17.5 * fF);
        EXPECT_DOUBLE_EQ(range.least, 16.1 * fF);
        EXPECT_DOUBLE_EQ(range.greatest, 21.3 * fF);
    }

    // reversed point order
    SkewSweep reversed = forward;
    std::reverse(reversed.points.begin(), reversed.points.end());
    const SkewRange range = delay_range(reversed, 13, 17.5 * fF);
    EXPECT_DOUBLE_EQ(range.least, 16.1 * fF);
    EXPECT_DOUBLE_EQ(range.greatest, 21.3 * fF);
}

TEST(SkewRange, WrittenValueOutsideTheStepsWidensTheRange)
{
    const SkewRange low = delay_range(sweep13(), 13, 16.5 * fF);
    EXPECT_DOUBLE_EQ(low.least, 16.5 * fF);
    EXPECT_DOUBLE_EQ(low.greatest, 18.2 * fF);
    const SkewRange high = delay_range(sweep13(), 13, 18.7 * fF);
    EXPECT_DOUBLE_EQ(high.least, 17 * fF);
    EXPECT_DOUBLE_EQ(high.greatest, 18.7 * fF);
}

TEST(SkewRange, MissingOrRepeatedStepFails)
{
    SkewSweep missing = sweep13();
    missing.points.erase(missing.points.begin() + 4);
    EXPECT_TRUE(contains(error_of([&] { delay_range(missing, 13, 17.5 * fF); }), "skew step 4 is missing"));

    SkewSweep repeated = sweep13();
    repeated.points[5].step = 4;
    EXPECT_TRUE(contains(error_of([&] { delay_range(repeated, 13, 17.5 * fF); }), "skew step 4 is given twice"));

    SkewSweep extra = sweep13();
    extra.points.push_back(extra.points.back());
    extra.points.back().step = 13;
    EXPECT_TRUE(contains(error_of([&] { delay_range(extra, 13, 17.5 * fF); }), "14 skew steps"));
}

// ---------------------------------------------------------------------------
// Gate figure
// ---------------------------------------------------------------------------
TEST(SkewGate, ZeroSkewChangeByHand)
{
    // step 6 holds 17.6 fF against 17.5 fF held: +0.5714 %
    EXPECT_NEAR(zero_skew_change_pct(sweep13(), 13), 100 * 0.1 / 17.5, 1e-9);
}

TEST(SkewGate, JustPastOnePercentFails)
{
    EXPECT_EQ(judge_skew_gate(judged(), 1.001), "");
    const std::string message = judge_skew_gate(judged(), 0.999);
    EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__nor2_8 A rise misses")) << message;
    EXPECT_TRUE(contains(message, "+0.999 %")) << message;
}

TEST(SkewGate, WrongSignFails)
{
    EXPECT_NE(judge_skew_gate(judged(), -5.0), "");
    KitSkew smaller = judged();
    smaller.predicted = "smaller";
    EXPECT_EQ(judge_skew_gate(smaller, -5.0), "");
    EXPECT_NE(judge_skew_gate(smaller, 5.0), "");
}

TEST(SkewGate, MissingFigureFails)
{
    EXPECT_TRUE(contains(judge_skew_gate(judged(), std::nullopt), "has no zero-skew figure"));
    KitSkew reported = judged();
    reported.predicted.clear();
    EXPECT_EQ(judge_skew_gate(reported, -20.0), "");
    EXPECT_NE(judge_skew_gate(reported, std::nullopt), "");
}

TEST(SkewGate, FigureComesFromItsOwnPinEdge)
{
    SkewSweep other = sweep13();
    other.pin = "B";
    other.points[6].c_delay = 10 * fF;
    const auto figure = skew_figure({other, sweep13()}, "sky130hd", "tt_025C_1v80", judged(), 13);
    ASSERT_TRUE(figure.has_value());
    EXPECT_NEAR(*figure, 100 * 0.1 / 17.5, 1e-9);

    EXPECT_FALSE(skew_figure({other}, "sky130hd", "tt_025C_1v80", judged(), 13).has_value());
    EXPECT_TRUE(contains(error_of([] { skew_figure({sweep13(), sweep13()}, "sky130hd", "tt_025C_1v80", judged(), 13); }),
                         "given twice"));
    EXPECT_TRUE(contains(error_of([] { skew_figure({sweep13()}, "sky130hd", "ss_100C_1v60", judged(), 13); }),
                         "not of sky130hd at ss_100C_1v60"));
}

TEST(SkewGate, MissingZeroStepFails)
{
    SkewSweep sweep = sweep13();
    sweep.points.erase(sweep.points.begin() + 6);
    EXPECT_TRUE(contains(error_of([&] { zero_skew_change_pct(sweep, 13); }), "skew step 6 is missing"));
}

TEST(SkewGate, SlewWindowChangeBesideTheDelayWindow)
{
    // zero step: C_delay 17.6 against 17.5 fF, C_slew 20.0 against 20.5 fF
    const SkewSweep sweep = sweep13();
    EXPECT_NEAR(zero_skew_change_pct(sweep, 13), 100 * 0.1 / 17.5, 1e-9);
    EXPECT_NEAR(zero_skew_slew_change_pct(sweep, 13), -100 * 0.5 / 20.5, 1e-9);

    SkewSweep missing = sweep;
    missing.points.erase(missing.points.begin() + 6);
    EXPECT_TRUE(contains(error_of([&] { zero_skew_slew_change_pct(missing, 13); }), "skew step 6 is missing"));
    SkewSweep unset = sweep;
    unset.single_c_slew = 0;
    EXPECT_TRUE(contains(error_of([&] { zero_skew_slew_change_pct(unset, 13); }), "single-input C_slew"));
}

// ---------------------------------------------------------------------------
// JSON and report
// ---------------------------------------------------------------------------
TEST(SkewSweepJson, RoundTripAndGarbledField)
{
    const nlohmann::json document = sweep13();
    const SkewSweep back = document.get<SkewSweep>();
    EXPECT_EQ(back.pin, "A");
    EXPECT_EQ(back.edge, Edge::Rise);
    ASSERT_EQ(back.points.size(), 13u);
    EXPECT_DOUBLE_EQ(back.points[12].c_delay, 18.2 * fF);

    nlohmann::json garbled = document;
    garbled["points"][3]["c_delay"] = "17.3";
    EXPECT_TRUE(contains(error_of([&] { garbled.get<SkewSweep>(); }), "c_delay"));
    nlohmann::json missing = document;
    missing.erase("transition");
    EXPECT_TRUE(contains(error_of([&] { missing.get<SkewSweep>(); }), "transition"));
}

TEST(SkewReport, ShippedValueOutsideTheRangeIsFlagged)
{
    const SkewSummary inside = summarize_sweep(sweep13(), 13, 17.5 * fF, 17.9 * fF, "rise_capacitance");
    EXPECT_FALSE(inside.flagged());
    const SkewSummary above = summarize_sweep(sweep13(), 13, 17.5 * fF, 18.21 * fF, "rise_capacitance");
    EXPECT_TRUE(above.flagged());
    const SkewSummary below = summarize_sweep(sweep13(), 13, 17.5 * fF, 16.99 * fF, "rise_capacitance");
    EXPECT_TRUE(below.flagged());

    std::ostringstream text;
    write_skew_text(text, {inside, above});
    EXPECT_TRUE(contains(text.str(), "1 of 2 swept pin edges flagged")) << text.str();
    EXPECT_TRUE(contains(text.str(), "outside")) << text.str();

    std::ostringstream csv;
    write_skew_csv(csv, {inside});
    std::istringstream lines(csv.str());
    std::string header, first;
    std::getline(lines, header);
    std::getline(lines, first);
    EXPECT_EQ(first.rfind("sky130hd,tt_025C_1v80,sky130_fd_sc_hd__nor2_8,A,B,rise,0,-600.000,-600.000,-3.0000,200.000,"
                          "17.00000,", 0), 0u) << first;
}

TEST(SkewReport, FigureInBothWindows)
{
    SkewSummary figure = summarize_sweep(sweep13(), 13, 17.5 * fF, 17.9 * fF, "rise_capacitance");
    figure.figure = true;
    SkewSummary other = figure;
    other.figure = false;
    other.sweep.pin = "B";
    other.sweep.single_c_slew = 19.0 * fF;
    other.zero_slew_change_pct = zero_skew_slew_change_pct(other.sweep, 13);

    // the figure's own block, whichever sweep comes first
    for (const auto& order : {std::vector<SkewSummary>{figure, other}, std::vector<SkewSummary>{other, figure}}) {
        std::ostringstream text;
        write_skew_text(text, order);
        const SkewFigureText read = read_skew_figure_text(text.str(), "findings.txt");
        EXPECT_EQ(read.cell, "sky130_fd_sc_hd__nor2_8");
        EXPECT_EQ(read.pin, "A");
        EXPECT_EQ(read.edge, Edge::Rise);
        EXPECT_DOUBLE_EQ(read.delay_pct, 0.57);
        EXPECT_DOUBLE_EQ(read.slew_pct, -2.44);
        EXPECT_TRUE(contains(text.str(), "zero_slew_%")) << text.str();
    }
}

TEST(SkewReport, MissingOrGarbledFigureFails)
{
    SkewSummary figure = summarize_sweep(sweep13(), 13, 17.5 * fF, 17.9 * fF, "rise_capacitance");
    std::ostringstream without;
    write_skew_text(without, {figure});
    EXPECT_TRUE(contains(error_of([&] { read_skew_figure_text(without.str(), "findings.txt"); }),
                         "findings.txt: no line"));

    figure.figure = true;
    std::ostringstream with;
    write_skew_text(with, {figure});
    const std::string good = with.str();
    const std::string title = "Simultaneous switching figure of ";
    int title_line = 1;
    for (size_t k = 0; k < good.find(title); ++k) title_line += good[k] == '\n';
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    for (const auto& [text, line] : std::vector<std::pair<std::string, int>>{
             {replaced(" A rise\n", " A up\n"), title_line},
             {replaced(" A rise\n", " A rise again\n"), title_line},
             {replaced("+0.57 %", "+0.57 pct"), title_line + 1},
             {replaced("-2.44 %", "nan %"), title_line + 2},
             {replaced("  slew window", "  other window"), title_line + 2},
             {good.substr(0, good.find("  slew window")), title_line + 2}}) {
        SCOPED_TRACE(text);
        const std::string message = error_of([&] { read_skew_figure_text(text, "findings.txt"); });
        EXPECT_TRUE(contains(message, "findings.txt:" + std::to_string(line) + ":")) << message;
    }
}

}  // namespace
}  // namespace tact
