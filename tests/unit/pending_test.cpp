// ---------------------------------------------------------------------------
// pending_test.cpp
// Pending list rows, accuracy rows and corner check
// ---------------------------------------------------------------------------
#include "audit/pending.h"

#include <initializer_list>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect.h"

namespace tact {
namespace {

const std::string cases_dir = std::string(TACT_CASES_DIR) + "/pending";
const std::string limits = cases_dir + "/limits.toml";

std::string case_path(const std::string& file) { return cases_dir + "/" + file; }

std::string error_of(void (*call)(const std::string&), const std::string& path)
{
    try {
        call(path);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

void expect_pending_error(const std::string& file, std::initializer_list<std::string> fragments)
{
    const std::string path = case_path(file);
    const std::string message = error_of([](const std::string& p) { read_pending(p); }, path);
    ASSERT_FALSE(message.empty()) << path << " read without error";
    EXPECT_NE(message.find(path), std::string::npos) << message;
    for (const std::string& fragment : fragments)
        EXPECT_NE(message.find(fragment), std::string::npos) << "'" << fragment << "' not in: " << message;
}

std::vector<PendingRow> rows_of(std::initializer_list<std::string> keys)
{
    std::vector<PendingRow> rows;
    int line = 0;
    for (const std::string& key : keys) rows.push_back({key, "tool: made up reason", ++line});
    return rows;
}

CornerReport corners(const std::vector<std::string>& configs, const std::string& pending,
                     const std::string& limits_path = limits)
{
    std::vector<std::string> paths;
    for (const std::string& config : configs) paths.push_back(case_path(config));
    return check_corners(paths, limits_path, read_pending(case_path(pending)), "sky130hd");
}

CornerReport corners(const std::string& config, const std::string& pending,
                     const std::string& limits_path = limits)
{
    return corners(std::vector<std::string>{config}, pending, limits_path);
}

std::string joined(const std::vector<std::string>& problems)
{
    std::string text;
    for (const std::string& problem : problems) text += problem + "\n";
    return text;
}

// ---------------------------------------------------------------------------
// read_pending
// ---------------------------------------------------------------------------
TEST(Pending, ReadsRowsWithLineNumbers)
{
    const auto rows = read_pending(case_path("good.pending"));
    ASSERT_EQ(rows.size(), 3u);

    EXPECT_EQ(rows[0].key, "sg13g2:arcs:sg13g2_inv_1/typ_1p20V_25C/capacitance/A");
    EXPECT_EQ(rows[0].reason, "tool: signoff takes the whole swing");
    EXPECT_EQ(rows[0].line, 7);

    EXPECT_EQ(rows[1].key, "tact:corner:sky130hd/ss_100C_1v60");
    EXPECT_EQ(rows[1].reason, "tool: corner not built");
    EXPECT_EQ(rows[1].line, 10);

    EXPECT_EQ(rows[2].key, "tact:part:cache");
    EXPECT_EQ(rows[2].reason, "not built yet");
    EXPECT_EQ(rows[2].line, 12);
}

TEST(Pending, KeyWithoutColonFails) { expect_pending_error("no_colon.pending", {":6:", "independent_check"}); }

TEST(Pending, TwoWordReasonFails) { expect_pending_error("two_words.pending", {":5:", "three words"}); }

TEST(Pending, ThreeWordReasonPasses)
{
    const auto rows = read_pending(case_path("three_words.pending"));
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].reason, "not built yet");
}

TEST(Pending, KeyListedTwiceFails) { expect_pending_error("twice.pending", {":7:", "tact:part:cache", "twice"}); }

TEST(Pending, MissingFileFails) { expect_pending_error("absent.pending", {}); }

TEST(Pending, ProjectListHoldsNoAccuracyRow)
{
    const std::string path = std::string(TACT_CASES_DIR) + "/../../signoff/pending";
    std::vector<PendingRow> rows;
    ASSERT_NO_THROW(rows = read_pending(path));
    EXPECT_FALSE(rows.empty());
    EXPECT_EQ(joined(accuracy_rows(rows)), "");
}

// ---------------------------------------------------------------------------
// accuracy_rows
// ---------------------------------------------------------------------------
TEST(Pending, FlagsAccuracyRows)
{
    const auto rows = rows_of({"sky130hd:spec:kit_median_tt_025C_1v80", "sg13g2:spec:independent_check_x",
                               "sky130hd:spec:ring_inv_1", "sky130hd:spec:*", "tact:gate:anything"});
    const auto found = accuracy_rows(rows);
    ASSERT_EQ(found.size(), rows.size()) << joined(found);
    for (std::size_t index = 0; index < rows.size(); ++index) {
        EXPECT_NE(found[index].find(rows[index].key), std::string::npos) << found[index];
        EXPECT_NE(found[index].find("line " + std::to_string(rows[index].line)), std::string::npos) << found[index];
    }
}

TEST(Pending, LeavesOtherRows)
{
    const auto rows = rows_of({"sg13g2:arcs:sg13g2_inv_1/typ_1p20V_25C/capacitance/A", "tact:part:independent_check",
                               "tact:corner:sky130hd/ss_100C_1v60"});
    EXPECT_EQ(joined(accuracy_rows(rows)), "");
}

// ---------------------------------------------------------------------------
// check_corners
// ---------------------------------------------------------------------------
TEST(Corners, TypicalBuiltOthersListed)
{
    const CornerReport report = corners("typical.toml", "corners_open.pending");
    EXPECT_EQ(joined(report.problems), "");

    ASSERT_EQ(report.corners.size(), 3u);
    for (const CornerStatus& status : report.corners) {
        const bool typical = status.corner == "tt_025C_1v80";
        EXPECT_EQ(status.built, typical) << status.corner;
        EXPECT_EQ(status.row, typical ? "" : "tact:corner:sky130hd/" + status.corner);
    }
}

TEST(Corners, UnbuiltCornerWithoutRowFails)
{
    const CornerReport report = corners("typical.toml", "corners_ff_only.pending");
    ASSERT_EQ(report.problems.size(), 1u) << joined(report.problems);
    EXPECT_NE(report.problems[0].find("tact:corner:sky130hd/ss_100C_1v60"), std::string::npos) << report.problems[0];
}

TEST(Corners, ReasonWithoutToolFails)
{
    const CornerReport report = corners("typical.toml", "corners_reason.pending");
    ASSERT_EQ(report.problems.size(), 1u) << joined(report.problems);
    EXPECT_NE(report.problems[0].find("tact:corner:sky130hd/ss_100C_1v60"), std::string::npos) << report.problems[0];
    EXPECT_NE(report.problems[0].find("tool:"), std::string::npos) << report.problems[0];
}

TEST(Corners, CornerLeftOutByItsMedianIsListed)
{
    const CornerReport report = corners("none_built.toml", "corners_left_out.pending");
    EXPECT_EQ(joined(report.problems), "");
    ASSERT_EQ(report.corners.size(), 3u);
    for (const CornerStatus& status : report.corners) EXPECT_FALSE(status.built) << status.corner;

    // a left-out row on a built corner still fails
    const CornerReport built = corners("typical.toml", "corners_left_out.pending");
    ASSERT_EQ(built.problems.size(), 1u) << joined(built.problems);
    EXPECT_NE(built.problems[0].find("must be removed"), std::string::npos) << built.problems[0];
}

TEST(Corners, BuiltCornerWithRowFails)
{
    const CornerReport report = corners("typical.toml", "corners_built.pending");
    ASSERT_EQ(report.problems.size(), 1u) << joined(report.problems);
    EXPECT_NE(report.problems[0].find("tact:corner:sky130hd/tt_025C_1v80"), std::string::npos) << report.problems[0];
}

TEST(Corners, BuiltCornerMissingFromSpecFails)
{
    const CornerReport report = corners("slow_narrow.toml", "corners_ff_only.pending");
    ASSERT_EQ(report.problems.size(), 1u) << joined(report.problems);
    EXPECT_NE(report.problems[0].find("ss_100C_1v60"), std::string::npos) << report.problems[0];
    EXPECT_NE(report.problems[0].find("no spec row on kit_median_pct"), std::string::npos) << report.problems[0];
}

TEST(Corners, SpecWithoutCornersCoversBuiltCorner)
{
    const CornerReport report = corners("slow_open.toml", "corners_ff_only.pending");
    EXPECT_EQ(joined(report.problems), "");
}

TEST(Corners, UnlockedProjectCornerFails)
{
    const CornerReport report =
        corners("fast_unlocked.toml", "corners_open.pending", case_path("limits_tt_ss.toml"));
    ASSERT_EQ(report.problems.size(), 1u) << joined(report.problems);
    EXPECT_NE(report.problems[0].find("fast_unlocked.toml"), std::string::npos) << report.problems[0];
    EXPECT_NE(report.problems[0].find("ff_n40C_1v95"), std::string::npos) << report.problems[0];
}

TEST(Corners, GarbledConfigFails)
{
    const std::string path = case_path("garbled.toml");
    const std::string message = error_of(
        [](const std::string& config) { check_corners({config}, limits, rows_of({}), "sky130hd"); }, path);
    ASSERT_FALSE(message.empty()) << path << " read without error";
    EXPECT_NE(message.find(path + ":8:"), std::string::npos) << message;
}

TEST(Corners, CornersBuiltInAnotherConfigurationForFewerCells)
{
    const CornerReport report =
        corners(std::vector<std::string>{"typical.toml", "corners_part.toml"}, "corners_none.pending");
    EXPECT_EQ(joined(report.problems), "");
    ASSERT_EQ(report.corners.size(), 3u);
    for (const CornerStatus& status : report.corners) EXPECT_TRUE(status.built) << status.corner;

    // without the second configuration the slow and fast corners have no row
    const CornerReport alone = corners("typical.toml", "corners_none.pending");
    ASSERT_EQ(alone.problems.size(), 2u) << joined(alone.problems);
    EXPECT_NE(alone.problems[0].find("tact:corner:sky130hd/"), std::string::npos) << alone.problems[0];
}

TEST(Corners, BuiltCornerMissingFromASpecRowOfItsConfigurationFails)
{
    const CornerReport report =
        corners(std::vector<std::string>{"typical.toml", "corners_part_narrow.toml"}, "corners_none.pending");
    ASSERT_EQ(report.problems.size(), 2u) << joined(report.problems);
    for (const std::string& problem : report.problems)
        EXPECT_NE(problem.find("corners_part_narrow.toml: corner ff_n40C_1v95 is built"), std::string::npos) << problem;
}

TEST(Corners, ProjectConfigurationsPass)
{
    const std::string root = std::string(TACT_SOURCE_DIR) + "/signoff/";
    const auto pending = read_pending(root + "pending");
    for (const std::string kit : {"sky130hd", "sg13g2"}) {
        const CornerReport report = check_corners({root + kit + ".toml", root + kit + "_corners.toml"},
                                                  root + kit + ".limits.toml", pending, kit);
        EXPECT_EQ(joined(report.problems), "") << kit;
    }
}

TEST(Corners, MissingLimitsFails)
{
    const std::string path = case_path("absent.limits.toml");
    const std::string message = error_of(
        [](const std::string& locked) { check_corners({case_path("typical.toml")}, locked, rows_of({}), "sky130hd"); },
        path);
    ASSERT_FALSE(message.empty()) << path << " read without error";
    EXPECT_NE(message.find(path), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// Timing configurations
// ---------------------------------------------------------------------------
TEST(TimingConfigs, TimingLibraryAtABuiltCornerAlonePasses)
{
    const CornerReport report = corners("typical.toml", "corners_open.pending");
    EXPECT_EQ(joined(check_timing_configs({case_path("typical.toml")}, {case_path("timing_typical.toml")}, report)),
              "");
}

TEST(TimingConfigs, TimingLibraryAtACornerNotBuiltFails)
{
    const CornerReport report = corners("typical.toml", "corners_open.pending");
    const auto problems = check_timing_configs({case_path("typical.toml")}, {case_path("timing_slow.toml")}, report);
    ASSERT_EQ(problems.size(), 1u) << joined(problems);
    EXPECT_NE(problems[0].find("corner ss_100C_1v60 has a timing library but no written patch library"),
              std::string::npos) << problems[0];
}

TEST(TimingConfigs, PatchAndTimingLibraryInOneConfigurationFail)
{
    const CornerReport report = corners("timing_both.toml", "corners_open.pending");
    EXPECT_EQ(joined(report.problems), "");

    // as a patch configuration, and as a timing configuration
    auto problems = check_timing_configs({case_path("timing_both.toml")}, {}, report);
    ASSERT_EQ(problems.size(), 1u) << joined(problems);
    EXPECT_NE(problems[0].find("lists the timing library"), std::string::npos) << problems[0];
    problems = check_timing_configs({case_path("typical.toml")}, {case_path("timing_both.toml")}, report);
    ASSERT_EQ(problems.size(), 1u) << joined(problems);
    EXPECT_NE(problems[0].find("which is not a timing library"), std::string::npos) << problems[0];
}

TEST(TimingConfigs, ProjectConfigurationsKeepTheLibrariesApart)
{
    const std::string root = std::string(TACT_SOURCE_DIR) + "/signoff/";
    const auto pending = read_pending(root + "pending");
    for (const std::string kit : {"sky130hd", "sg13g2"}) {
        const std::vector<std::string> patch = {root + kit + ".toml", root + kit + "_corners.toml"};
        const CornerReport report = check_corners(patch, root + kit + ".limits.toml", pending, kit);
        EXPECT_EQ(joined(check_timing_configs(patch, {root + kit + "_timing.toml"}, report)), "") << kit;
    }
}

// ---------------------------------------------------------------------------
// Slew window rows
// ---------------------------------------------------------------------------
const std::string miss_row =
    "2 of 4 written pin edges have a C_slew outside 5 % or 0.1 fF of the linear capacitor, the worst "
    "sky130_fd_sc_hd__nor2_8 A rise at +17.34 % (20.654 fF against 17.602 fF). The simultaneous switching figure "
    "is +2.54 % in the delay window and -3.38 % in the slew window.";

ReportedCorner reported(const std::string& folder, const std::string& corner = "tt_025C_1v80", bool figure = true)
{
    const std::string path = cases_dir + "/slew/" + folder;
    return {"sky130hd", corner, path + "/check.txt", path + "/findings.txt", figure};
}

std::vector<PendingRow> slew_rows(std::initializer_list<std::pair<std::string, std::string>> rows)
{
    std::vector<PendingRow> pending;
    int line = 0;
    for (const auto& [corner, reason] : rows) pending.push_back({slew_window_key("sky130hd", corner), reason, ++line});
    return pending;
}

std::string problems_text(const std::vector<std::string>& problems)
{
    std::string text;
    for (const auto& problem : problems) text += problem + "\n";
    return text;
}

TEST(SlewWindowRows, RowWithTheReportsFiguresPasses)
{
    const auto problems = check_slew_window_rows({reported("miss"), reported("none", "ss_100C_1v60")},
                                                 slew_rows({{"tt_025C_1v80", miss_row}}));
    EXPECT_TRUE(problems.empty()) << problems_text(problems);
}

TEST(SlewWindowRows, CornerWithAMissAndNoRowFails)
{
    const auto problems = check_slew_window_rows({reported("miss")}, {});
    ASSERT_EQ(problems.size(), 1u) << problems_text(problems);
    EXPECT_TRUE(contains(problems.front(), "tact:spec:slew_window/sky130hd/tt_025C_1v80")) << problems.front();
    EXPECT_TRUE(contains(problems.front(), "2 of 4 written pin edges")) << problems.front();
}

TEST(SlewWindowRows, RowForACornerWithNoneFails)
{
    const auto problems = check_slew_window_rows({reported("none")}, slew_rows({{"tt_025C_1v80", miss_row}}));
    ASSERT_EQ(problems.size(), 1u) << problems_text(problems);
    EXPECT_TRUE(contains(problems.front(), "line 1:")) << problems.front();
    EXPECT_TRUE(contains(problems.front(), "must be removed")) << problems.front();
}

TEST(SlewWindowRows, RowForACornerNotReportedFails)
{
    const auto problems = check_slew_window_rows(
        {reported("miss")}, slew_rows({{"tt_025C_1v80", miss_row}, {"ff_n40C_1v95", miss_row}}));
    ASSERT_EQ(problems.size(), 1u) << problems_text(problems);
    EXPECT_TRUE(contains(problems.front(), "line 2: tact:spec:slew_window/sky130hd/ff_n40C_1v95 names no")) << problems.front();
}

TEST(SlewWindowRows, RowWhoseFiguresDifferFromTheReportsFails)
{
    auto edited = [](const std::string& from, const std::string& to) {
        std::string text = miss_row;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    for (const auto& [reason, expected] : std::vector<std::pair<std::string, std::string>>{
             {edited("2 of 4", "3 of 4"), "must start with '2 of 4 written pin edges'"},
             {edited("nor2_8 A rise", "nor2_8 A fall"), "the worst sky130_fd_sc_hd__nor2_8 A rise at +17.34 %"},
             {edited("+17.34 %", "+17.3 %"), "the worst sky130_fd_sc_hd__nor2_8 A rise at +17.34 %"},
             {edited("-3.38 % in the slew", "+2.54 % in the slew"), "-3.38 % in the slew window"}}) {
        SCOPED_TRACE(reason);
        const auto problems = check_slew_window_rows({reported("miss")}, slew_rows({{"tt_025C_1v80", reason}}));
        ASSERT_EQ(problems.size(), 1u) << problems_text(problems);
        EXPECT_TRUE(contains(problems.front(), expected)) << problems.front();
    }

    // a kit without a simultaneous switching figure needs no slew-window figure
    const auto problems = check_slew_window_rows({reported("no_figure", "tt_025C_1v80", false)},
                                                 slew_rows({{"tt_025C_1v80", edited(" and -3.38 % in the slew window", "")}}));
    EXPECT_TRUE(problems.empty()) << problems_text(problems);
}

TEST(SlewWindowRows, MissingOrGarbledReportFails)
{
    const auto row = slew_rows({{"tt_025C_1v80", miss_row}});
    const std::string absent = tact::error_of([&] { check_slew_window_rows({reported("absent")}, row); });
    EXPECT_TRUE(contains(absent, "slew/absent/check.txt")) << absent;
    const std::string garbled = tact::error_of([&] { check_slew_window_rows({reported("garbled")}, row); });
    EXPECT_TRUE(contains(garbled, "slew/garbled/check.txt:8:")) << garbled;
    const std::string no_figure = tact::error_of([&] { check_slew_window_rows({reported("no_figure")}, row); });
    EXPECT_TRUE(contains(no_figure, "slew/no_figure/findings.txt: no line")) << no_figure;
}

}  // namespace
}  // namespace tact
