// ---------------------------------------------------------------------------
// check_test.cpp
// Agreement rule, summary, cell verdicts and check points
// ---------------------------------------------------------------------------
#include "audit/check.h"

#include <algorithm>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect.h"

namespace tact {
namespace {

constexpr double fF = 1e-15;
constexpr double ps = 1e-12;

const std::string cases_dir = std::string(TACT_CASES_DIR) + "/check";

CheckPoint point_of(const std::string& cell, double written, double reference, Edge edge = Edge::Rise)
{
    CheckPoint point;
    point.kit = "sg13g2";
    point.corner = "typ_1p20V_25C";
    point.cell = cell;
    point.pin = "A";
    point.edge = edge;
    point.written = written;
    point.reference = reference;
    point.c_slew = written;
    return point;
}

std::vector<CheckPoint> reversed(std::vector<CheckPoint> points)
{
    std::reverse(points.begin(), points.end());
    return points;
}

// ---------------------------------------------------------------------------
// Agreement rule
// ---------------------------------------------------------------------------
TEST(CheckAgrees, FivePercentOfReference)
{
    // 5 % of 10 fF is 0.5 fF, above the 0.1 fF floor
    const double reference = 10 * fF;
    EXPECT_TRUE(check_agrees(1.049 * reference, reference));
    EXPECT_FALSE(check_agrees(1.051 * reference, reference));
    EXPECT_TRUE(check_agrees(0.951 * reference, reference));
    EXPECT_FALSE(check_agrees(0.949 * reference, reference));
    EXPECT_TRUE(check_agrees(reference, reference));
}

TEST(CheckAgrees, TenthOfFemtofaradFloor)
{
    // 5 % of 1 fF is 0.05 fF, so the 0.1 fF floor rules
    const double reference = 1 * fF;
    EXPECT_TRUE(check_agrees(1.09 * fF, reference));
    EXPECT_FALSE(check_agrees(1.11 * fF, reference));
    EXPECT_TRUE(check_agrees(0.91 * fF, reference));
    EXPECT_FALSE(check_agrees(0.89 * fF, reference));
}

TEST(CheckAgrees, NonPositiveOrNonFiniteFails)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    for (double bad : {0.0, -1 * fF, nan, inf}) {
        SCOPED_TRACE(bad);
        EXPECT_THROW(check_agrees(bad, 1 * fF), std::runtime_error);
        EXPECT_THROW(check_agrees(1 * fF, bad), std::runtime_error);
    }
}

// ---------------------------------------------------------------------------
// Summary
// ---------------------------------------------------------------------------
TEST(CheckSummarize, OutsideCountAndWorstInBothOrders)
{
    // -3 % inside, +12 % outside, -14 % outside, +9 % inside by the floor
    const std::vector<CheckPoint> points = {
        point_of("sg13g2_inv_1", 9.7 * fF, 10 * fF),
        point_of("sg13g2_inv_1", 4.48 * fF, 4 * fF, Edge::Fall),
        point_of("sg13g2_nor2_2", 4.3 * fF, 5 * fF),
        point_of("sg13g2_nor2_2", 1.09 * fF, 1 * fF, Edge::Fall),
    };
    for (const auto& order : {points, reversed(points)}) {
        const CheckSummary summary = summarize_check(order);
        EXPECT_EQ(summary.points, 4u);
        EXPECT_EQ(summary.outside, 2u);
        EXPECT_NEAR(summary.worst_pct, 14.0, 1e-9);
    }
}

TEST(CheckSummarize, EmptyOrGarbledFails)
{
    EXPECT_THROW(summarize_check({}), std::runtime_error);

    const std::vector<CheckPoint> garbled = {point_of("sg13g2_inv_1", 2 * fF, 2 * fF),
                                             point_of("sg13g2_inv_1", std::numeric_limits<double>::quiet_NaN(),
                                                      2 * fF, Edge::Fall)};
    EXPECT_THROW(summarize_check(garbled), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Cell verdicts
// ---------------------------------------------------------------------------
TEST(CheckVerdict, FourVerdicts)
{
    const std::vector<CheckPoint> agreeing = {point_of("sg13g2_nor2_2", 3.0 * fF, 3.05 * fF),
                                              point_of("sg13g2_nor2_2", 2.9 * fF, 3.0 * fF, Edge::Fall)};
    const std::vector<CheckPoint> missing = {point_of("sg13g2_nor2_2", 3.0 * fF, 3.05 * fF),
                                             point_of("sg13g2_nor2_2", 3.5 * fF, 3.0 * fF, Edge::Fall)};

    EXPECT_EQ(judge_cell(agreeing, false), CellVerdict::Written);
    EXPECT_EQ(judge_cell(agreeing, true), CellVerdict::ListedPass);
    for (const auto& order : {missing, reversed(missing)}) {
        EXPECT_EQ(judge_cell(order, true), CellVerdict::LeftOut);
        EXPECT_EQ(judge_cell(order, false), CellVerdict::UnlistedMiss);
    }
}

TEST(CheckVerdict, MixedCellsOrEmptyFails)
{
    const std::vector<CheckPoint> mixed = {point_of("sg13g2_nor2_2", 3 * fF, 3 * fF),
                                           point_of("sg13g2_inv_1", 2 * fF, 2 * fF)};
    for (const auto& order : {mixed, reversed(mixed)})
        for (bool listed : {false, true}) {
            try {
                judge_cell(order, listed);
                ADD_FAILURE() << "mixed cells were judged";
            } catch (const std::runtime_error& error) {
                EXPECT_TRUE(contains(error.what(), "two cells")) << error.what();
            }
        }
    EXPECT_THROW(judge_cell({}, false), std::runtime_error);
    EXPECT_THROW(judge_cell({}, true), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Text report
// ---------------------------------------------------------------------------
TEST(CheckText, FiguresInFemtofaradAndPicosecond)
{
    CheckPoint point = point_of("sg13g2_inv_1", 3.3 * fF, 3.0 * fF, Edge::Fall);
    point.driver_delay = 17.25 * ps;
    point.runs = 6;
    std::ostringstream out;
    write_check_text(out, {point});
    const std::string text = out.str();

    // 0.3 fF over 3 fF is +10 %
    std::istringstream lines(text);
    std::string header, row;
    std::getline(lines, header);
    std::getline(lines, row);
    std::istringstream words(row);
    std::string cell, pin, edge, state, written, reference, difference, percent, delay, runs, result;
    words >> cell >> pin >> edge >> state >> written >> reference >> difference >> percent >> delay >> runs >> result;
    EXPECT_EQ(cell, "sg13g2_inv_1");
    EXPECT_EQ(edge, "fall");
    EXPECT_EQ(state, "-");
    EXPECT_EQ(written, "3.300");
    EXPECT_EQ(reference, "3.000");
    EXPECT_EQ(difference, "+0.300");
    EXPECT_EQ(percent, "+10.00");
    EXPECT_EQ(delay, "17.25");
    EXPECT_EQ(runs, "6");
    EXPECT_EQ(result, "OUTSIDE");

    // every header names its unit once
    EXPECT_NE(header.find("written_fF"), std::string::npos) << header;
    EXPECT_NE(header.find("diff_fF"), std::string::npos) << header;
    EXPECT_NE(header.find("diff_%"), std::string::npos) << header;
    EXPECT_NE(header.find("delay_ps"), std::string::npos) << header;
}

TEST(CheckText, SlewColumnsAgainstTheSameReference)
{
    // sky130 nor2_8 B rise at tt: C_slew 21.895 fF against the 18.263 fF
    // capacitor is +3.632 fF, +19.89 %, while the written 18.075 fF agrees
    CheckPoint point = point_of("sky130_fd_sc_hd__nor2_8", 18.075 * fF, 18.263 * fF, Edge::Rise);
    point.pin = "B";
    point.state = "A=0";
    point.c_slew = 21.895 * fF;
    point.agrees = true;
    std::ostringstream out;
    write_check_text(out, {point});
    std::istringstream lines(out.str());
    std::string header, row;
    std::getline(lines, header);
    std::getline(lines, row);
    std::istringstream words(row);
    std::string cell, pin, edge, state, written, reference, difference, percent, delay, runs, result;
    std::string c_slew, slew_difference, slew_percent, slew_result;
    words >> cell >> pin >> edge >> state >> written >> reference >> difference >> percent >> delay >> runs >>
        result >> c_slew >> slew_difference >> slew_percent >> slew_result;
    EXPECT_EQ(difference, "-0.188");
    EXPECT_EQ(result, "agrees");
    EXPECT_EQ(c_slew, "21.895");
    EXPECT_EQ(slew_difference, "+3.632");
    EXPECT_EQ(slew_percent, "+19.89");
    EXPECT_EQ(slew_result, "outside");
    for (const char* label : {"C_slew_fF", "slew_diff_fF", "slew_diff_%", "slew_result"})
        EXPECT_NE(header.find(label), std::string::npos) << header;
    EXPECT_LT(header.find("result"), header.find("C_slew_fF")) << "the judged result comes first";
}

// ---------------------------------------------------------------------------
// C_slew summary
// ---------------------------------------------------------------------------
TEST(SlewSummary, CountsPointsJustPastTheRule)
{
    // 5 % of 10 fF on either side, and the 0.1 fF floor under 2 fF
    std::vector<CheckPoint> points;
    for (double ratio : {1.049, 1.051, 0.951, 0.949}) {
        points.push_back(point_of("c", 10 * fF, 10 * fF));
        points.back().c_slew = ratio * 10 * fF;
    }
    for (double c_slew : {1.099, 1.101}) {
        points.push_back(point_of("d", 1.0 * fF, 1.0 * fF));
        points.back().c_slew = c_slew * fF;
    }
    const SlewCheckSummary summary = summarize_slew_check(points);
    EXPECT_EQ(summary.points, 6u);
    EXPECT_EQ(summary.outside, 3u);
}

TEST(SlewSummary, WorstInBothOrders)
{
    CheckPoint low = point_of("low", 10 * fF, 10 * fF, Edge::Fall);
    low.c_slew = 8.5 * fF;   // -15 %
    CheckPoint high = point_of("high", 10 * fF, 10 * fF, Edge::Rise);
    high.c_slew = 11.2 * fF;   // +12 %
    for (const auto& order : {std::vector<CheckPoint>{low, high}, reversed({low, high})}) {
        const SlewCheckSummary summary = summarize_slew_check(order);
        EXPECT_EQ(summary.cell, "low");
        EXPECT_EQ(summary.edge, Edge::Fall);
        EXPECT_NEAR(summary.worst_pct, -15, 1e-9);
        EXPECT_DOUBLE_EQ(summary.c_slew, 8.5 * fF);
        EXPECT_EQ(summary.outside, 2u);
    }
    EXPECT_THROW(summarize_slew_check({}), std::runtime_error);
}

TEST(SlewSummary, ReadsBackWhatItWrites)
{
    CheckPoint point = point_of("sky130_fd_sc_hd__nor2_8", 18.075 * fF, 18.263 * fF);
    point.pin = "B";
    point.c_slew = 21.895 * fF;
    std::ostringstream out;
    out << "table\n";
    write_slew_summary(out, summarize_slew_check({point, point_of("other", 2 * fF, 2 * fF, Edge::Fall)}));
    const SlewCheckSummary back = read_slew_summary(out.str(), "check.txt");
    EXPECT_EQ(back.points, 2u);
    EXPECT_EQ(back.outside, 1u);
    EXPECT_EQ(back.cell, "sky130_fd_sc_hd__nor2_8");
    EXPECT_EQ(back.pin, "B");
    EXPECT_EQ(back.edge, Edge::Rise);
    EXPECT_NEAR(back.worst_pct, 19.89, 1e-9);
    EXPECT_NEAR(back.c_slew, 21.895 * fF, 1e-21);
    EXPECT_NEAR(back.reference, 18.263 * fF, 1e-21);
}

TEST(SlewSummary, MissingOrGarbledSummaryFails)
{
    std::ostringstream out;
    write_slew_summary(out, summarize_slew_check({point_of("c", 2 * fF, 2 * fF)}));
    const std::string good = out.str();
    const std::string missing = error_of([] { read_slew_summary("table only\n", "check.txt"); });
    EXPECT_TRUE(contains(missing, "check.txt: no line")) << missing;

    // lines 3 and 4 hold the count and the worst
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    for (const auto& [text, line] : std::vector<std::pair<std::string, std::string>>{
             {replaced("0 of 1", "0 from 1"), "check.txt:3:"},
             {replaced("0 of 1", "2 of 1"), "check.txt:3:"},
             {replaced("0 of 1", "0 of 1 more"), "check.txt:3:"},
             {replaced(" rise ", " up "), "check.txt:4:"},
             {replaced("fF against", "pF against"), "check.txt:4:"},
             {replaced("  worst", "  best"), "check.txt:4:"},
             {good.substr(0, good.find("  worst")), "check.txt:4:"}}) {
        SCOPED_TRACE(text);
        const std::string message = error_of([&] { read_slew_summary(text, "check.txt"); });
        EXPECT_TRUE(contains(message, line)) << message;
    }
}

TEST(CheckText, LongStateKeepsColumnsUnderTheirHeaders)
{
    // a221oi_1 states are 19 characters long
    CheckPoint point = point_of("sky130_fd_sc_hd__a221oi_1", 2.0 * fF, 2.02 * fF, Edge::Rise);
    point.state = "A2=1 B1=0 B2=0 C1=0";
    CheckPoint other = point_of("sky130_fd_sc_hd__inv_1", 1.9 * fF, 1.91 * fF, Edge::Fall);
    for (const auto& order : {std::vector<CheckPoint>{point, other}, std::vector<CheckPoint>{other, point}}) {
        std::ostringstream out;
        write_check_text(out, order);
        std::istringstream lines(out.str());
        std::string header, first, second;
        std::getline(lines, header);
        std::getline(lines, first);
        std::getline(lines, second);

        // right-aligned figures end where their header ends
        const size_t end = header.find("written_fF") + std::string("written_fF").size();
        for (const std::string& row : {first, second}) {
            SCOPED_TRACE(row);
            ASSERT_GE(row.size(), end);
            EXPECT_EQ(row[end - 1], '0');
            EXPECT_EQ(row.substr(end - 5, 5).find('.'), 1u);
        }
    }
}

// ---------------------------------------------------------------------------
// JSON
// ---------------------------------------------------------------------------
class CheckJson : public ::testing::Test {
protected:
    void SetUp() override
    {
        std::ifstream in(cases_dir + "/point.json");
        ASSERT_TRUE(in) << cases_dir << "/point.json";
        text = nlohmann::json::parse(in);
    }

    nlohmann::json text;
};

TEST_F(CheckJson, RoundTrip)
{
    const CheckPoint point = text.get<CheckPoint>();
    EXPECT_EQ(point.kit, "sg13g2");
    EXPECT_EQ(point.corner, "typ_1p20V_25C");
    EXPECT_EQ(point.cell, "sg13g2_nor2_2");
    EXPECT_EQ(point.pin, "B");
    EXPECT_EQ(point.state, "A=0");
    EXPECT_EQ(point.edge, Edge::Fall);
    EXPECT_DOUBLE_EQ(point.written, 4.125e-15);
    EXPECT_DOUBLE_EQ(point.driver_delay, 1.8375e-11);
    EXPECT_DOUBLE_EQ(point.reference, 4.0e-15);
    EXPECT_DOUBLE_EQ(point.reference_delay, 1.8371e-11);
    EXPECT_EQ(point.runs, 6);
    EXPECT_TRUE(point.agrees);
    EXPECT_NEAR(point.difference(), 0.125e-15, 1e-24);
    EXPECT_DOUBLE_EQ(point.c_slew, 4.62e-15);
    EXPECT_NEAR(point.slew_difference(), 0.62e-15, 1e-24);

    const nlohmann::json written = point;
    EXPECT_EQ(written, text);

    // the rise edge and a false flag survive too
    CheckPoint rising = point;
    rising.edge = Edge::Rise;
    rising.agrees = false;
    const CheckPoint back = nlohmann::json(rising).get<CheckPoint>();
    EXPECT_EQ(back.edge, Edge::Rise);
    EXPECT_FALSE(back.agrees);
}

TEST_F(CheckJson, MissingFieldFails)
{
    for (const auto& [key, value] : text.items()) {
        SCOPED_TRACE(key);
        nlohmann::json partial = text;
        partial.erase(key);
        try {
            partial.get<CheckPoint>();
            ADD_FAILURE() << "point without " << key << " was read";
        } catch (const std::runtime_error& error) {
            EXPECT_TRUE(contains(error.what(), "'" + key + "'")) << error.what();
        }
    }
}

TEST_F(CheckJson, MistypedFieldFails)
{
    for (const auto& [key, value] : std::vector<std::pair<std::string, nlohmann::json>>{
             {"runs", "six"}, {"written", "4.125e-15"}, {"agrees", 1}, {"edge", "up"}, {"cell", 3}, {"c_slew", "4.62e-15"}}) {
        SCOPED_TRACE(key);
        nlohmann::json garbled = text;
        garbled[key] = value;
        EXPECT_THROW(garbled.get<CheckPoint>(), std::runtime_error);
    }
}

}  // namespace
}  // namespace tact
