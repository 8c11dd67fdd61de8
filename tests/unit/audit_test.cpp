// ---------------------------------------------------------------------------
// audit_test.cpp
// Cell selection, plan, analysis and Miller rows of the audit
// ---------------------------------------------------------------------------
#include "audit/audit.h"

#include <cmath>
#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect.h"

#include "audit/states.h"

namespace tact {
namespace {

constexpr double fF = 1e-15;
constexpr double ps = 1e-12;

const std::string library_path = std::string(TACT_CASES_DIR) + "/audit/cells.lib";

const LibertyLibrary& library()
{
    static const LibertyLibrary instance = read_liberty(library_path);
    return instance;
}

Kit test_kit()
{
    Kit kit;
    kit.name = "testkit";
    kit.source_file = "kits/testkit.toml";
    kit.driver_cell = "shift_inv_1";
    kit.driver_input = "A";
    kit.driver_output = "Y";
    for (const char* name : {"audit_nor2", "audit_ebufn"}) {
        KitCell cell;
        cell.name = name;
        cell.no_counterpart = "test cell";
        kit.cells.push_back(cell);
    }
    return kit;
}

// Records of every planned measurement; C_delay is base plus a step per state
// and 0.3 fF more on falling edges, so every value differs
std::vector<Record> records_for(const std::string& cell_name, double base)
{
    std::vector<Record> records;
    const LibertyCell& cell = library().cell(cell_name);
    int index = 0;
    for (const auto& measurement : plan_measurements(cell)) {
        Record r;
        r.kit = "testkit";
        r.corner = "typical";
        r.cell = cell_name;
        r.pin = measurement.pin;
        r.state = measurement.state.text();
        r.edge = measurement.edge;
        r.state_class = state_class(measurement.state, measurement.edge);
        r.verified = true;
        r.windows.direction = measurement.edge == Edge::Rise ? 1 : -1;
        r.windows.c_delay = (base + 0.1 * index++ + (measurement.edge == Edge::Fall ? 0.3 : 0)) * fF;
        r.windows.c_slew = r.windows.c_delay * 1.1;
        records.push_back(r);
    }
    return records;
}

const Finding& finding_of(const CellResult& result, const std::string& pin, Edge edge)
{
    for (const auto& finding : result.findings)
        if (finding.pin == pin && finding.edge == edge) return finding;
    throw std::runtime_error(pin + " " + edge_name(edge) + " has no finding");
}

const PatchPin& patch_pin(const CellResult& result, const std::string& pin)
{
    for (const auto& out : result.patch.pins)
        if (out.name == pin) return out;
    throw std::runtime_error(pin + " is not in the patch cell");
}

// ---------------------------------------------------------------------------
// Selection and plan
// ---------------------------------------------------------------------------
TEST(SelectCells, EmptyListTakesEveryCellAndNamedListItsOwn)
{
    const Kit kit = test_kit();
    EXPECT_EQ(select_cells(kit, {}).size(), 2u);
    const auto chosen = select_cells(kit, {"audit_ebufn"});
    ASSERT_EQ(chosen.size(), 1u);
    EXPECT_EQ(chosen[0].name, "audit_ebufn");
}

TEST(SelectCells, UnknownCellIsNamed)
{
    const std::string message = error_of([] { select_cells(test_kit(), {"audit_nor2", "nocell_9"}); });
    EXPECT_TRUE(contains(message, "cell nocell_9 is not audited in kit testkit")) << message;
    EXPECT_TRUE(contains(message, "kits/testkit.toml")) << message;
}

TEST(SelectCorners, TypicalByDefaultAllOrNamedInOrder)
{
    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sky130hd");
    const auto names = [](const std::vector<const KitCorner*>& corners) {
        std::string text;
        for (const KitCorner* corner : corners) text += (text.empty() ? "" : " ") + corner->name;
        return text;
    };
    EXPECT_EQ(names(select_corners(kit, {})), "tt_025C_1v80");
    EXPECT_EQ(names(select_corners(kit, {"all"})), "tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95");
    EXPECT_EQ(names(select_corners(kit, {"ff_n40C_1v95", "ss_100C_1v60"})), "ff_n40C_1v95 ss_100C_1v60");
}

TEST(SelectCorners, CornerThatTheKitDoesNotShipNamesItsCorners)
{
    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sg13g2");
    const std::string message = error_of([&] { select_corners(kit, {"typ_1p20V_25C", "nocorner"}); });
    EXPECT_TRUE(contains(message, "no corner 'nocorner'")) << message;
    EXPECT_TRUE(contains(message, "typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C")) << message;

    const std::string twice = error_of([&] { select_corners(kit, {"slow_1p08V_125C", "slow_1p08V_125C"}); });
    EXPECT_TRUE(contains(twice, "slow_1p08V_125C is given twice")) << twice;
}

TEST(PlanMeasurements, EveryStateOfEveryMeasuredPinOnBothEdges)
{
    // ebufn: A and TE_B with two states each, Z with the two states that turn its driver off
    const auto plan = plan_measurements(library().cell("audit_ebufn"));
    ASSERT_EQ(plan.size(), 12u);
    for (const std::string pin : {"A", "TE_B", "Z"})
        EXPECT_EQ(std::count_if(plan.begin(), plan.end(), [&](const Measurement& m) { return m.pin == pin; }), 4)
            << pin;
    for (const auto& measurement : plan) {
        if (measurement.pin != "Z") continue;
        EXPECT_TRUE(measurement.state.sides.at("TE_B")) << measurement.state.text();
    }

    EXPECT_EQ(plan_measurements(library().cell("audit_nor2")).size(), 8u);
}

// ---------------------------------------------------------------------------
// Analysis of one cell
// ---------------------------------------------------------------------------
TEST(AnalyseCell, InputsGetValuesAndTheOutputKeepsItsFunction)
{
    const Kit kit = test_kit();
    const CellResult result = analyse_cell(kit, library(), kit.cells[0], 50 * ps, records_for("audit_nor2", 2.0));
    ASSERT_TRUE(result.ok);

    // Y: function only, no capacitance and no finding
    const PatchPin& y = patch_pin(result, "Y");
    EXPECT_EQ(y.direction, "output");
    EXPECT_EQ(y.function, "!(A|B)");
    EXPECT_FALSE(y.capacitance || y.rise_capacitance || y.fall_capacitance);
    EXPECT_EQ(result.findings.size(), 4u);
    for (const auto& finding : result.findings) EXPECT_NE(finding.pin, "Y");

    // A rise: sensitizing B=0 is plan entry 0 (2.0 fF); A fall: entry 2 (2.2 + 0.3 fF)
    const PatchPin& a = patch_pin(result, "A");
    ASSERT_TRUE(a.rise_capacitance && a.fall_capacitance && a.capacitance);
    EXPECT_NEAR(*a.rise_capacitance, 2.0, 1e-9);
    EXPECT_NEAR(*a.fall_capacitance, 2.5, 1e-9);
    EXPECT_NEAR(*a.capacitance, 2.25, 1e-9);

    // findings compare each edge with its own shipped attribute: (2.0 - 2.5) / 2.5 and (2.5 - 2.0) / 2.0
    EXPECT_EQ(finding_of(result, "A", Edge::Rise).shipped_attribute, "rise_capacitance");
    EXPECT_NEAR(finding_of(result, "A", Edge::Rise).error, -0.20, 1e-9);
    EXPECT_NEAR(finding_of(result, "A", Edge::Fall).error, 0.25, 1e-9);
    EXPECT_EQ(finding_of(result, "A", Edge::Rise).state, "B=0");
}

TEST(AnalyseCell, FindingsCarryTheCounterpartAndItsTies)
{
    Kit kit = test_kit();
    kit.cells[0].no_counterpart.clear();
    kit.cells[0].counterpart = "twin_nor3_1";
    kit.cells[0].ties = {{"C", false}};
    const CellResult result = analyse_cell(kit, library(), kit.cells[0], 50 * ps, records_for("audit_nor2", 2.0));
    ASSERT_EQ(result.findings.size(), 4u);
    for (const auto& finding : result.findings) {
        EXPECT_EQ(finding.counterpart, "twin_nor3_1");
        EXPECT_EQ(finding.ties, (std::map<std::string, bool>{{"C", false}}));
    }

    // a cell without counterpart leaves both empty
    const Kit plain = test_kit();
    const CellResult alone = analyse_cell(plain, library(), plain.cells[0], 50 * ps, records_for("audit_nor2", 2.0));
    for (const auto& finding : alone.findings) {
        EXPECT_TRUE(finding.counterpart.empty());
        EXPECT_TRUE(finding.ties.empty());
    }
}

TEST(AnalyseCell, ThreeStateOutputIsMeasuredAndComparedWithItsNamedAttribute)
{
    Kit kit = test_kit();
    kit.cells[1].shipped["Z"] = "capacitance";
    const CellResult result = analyse_cell(kit, library(), kit.cells[1], 50 * ps, records_for("audit_ebufn", 3.0));

    const PatchPin& z = patch_pin(result, "Z");
    EXPECT_EQ(z.function, "A");
    EXPECT_EQ(z.three_state, "TE_B");
    ASSERT_TRUE(z.rise_capacitance && z.fall_capacitance);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const Finding& finding = finding_of(result, "Z", edge);
        EXPECT_EQ(finding.shipped_attribute, "capacitance");
        EXPECT_NEAR(finding.shipped, 5.2 * fF, 1e-9 * fF);
        EXPECT_FALSE(finding.from_sensitizing);
    }
    EXPECT_EQ(finding_of(result, "A", Edge::Rise).shipped_attribute, "rise_capacitance");
}

TEST(AnalyseCell, ThreeStateOutputWithoutNamedAttributeFails)
{
    const Kit kit = test_kit();
    const std::string message =
        error_of([&] { analyse_cell(kit, library(), kit.cells[1], 50 * ps, records_for("audit_ebufn", 3.0)); });
    EXPECT_TRUE(contains(message, "audit_ebufn pin Z has no rise_capacitance")) << message;
}

TEST(AnalyseCell, NamedPinThatTheCellLacksFails)
{
    Kit kit = test_kit();
    kit.cells[0].shipped["Q"] = "capacitance";
    const std::string message =
        error_of([&] { analyse_cell(kit, library(), kit.cells[0], 50 * ps, records_for("audit_nor2", 2.0)); });
    EXPECT_TRUE(contains(message, "pin Q")) << message;
}

TEST(AnalyseCell, MissingRecordFails)
{
    const Kit kit = test_kit();
    auto records = records_for("audit_nor2", 2.0);
    records.erase(std::remove_if(records.begin(), records.end(),
                                 [](const Record& r) { return r.pin == "B" && r.edge == Edge::Fall; }),
                  records.end());
    const std::string message = error_of([&] { analyse_cell(kit, library(), kit.cells[0], 50 * ps, records); });
    EXPECT_TRUE(contains(message, "no records")) << message;
}

// ---------------------------------------------------------------------------
// Miller rows
// ---------------------------------------------------------------------------
CellResult with_miss(const std::string& pin, Edge edge, double bump)
{
    CellResult result;
    result.name = "audit_nor2";
    result.ok = true;
    HoldingMiss miss;
    miss.state = "B=1";
    miss.output = "Y";
    miss.bump = bump;
    miss.message = "Y crosses the input threshold";
    result.miller_misses.push_back({pin, edge, miss});
    return result;
}

std::vector<PendingRow> rows(const std::vector<std::string>& keys)
{
    std::vector<PendingRow> out;
    for (const auto& key : keys) out.push_back({key, "measured bump given here", 1});
    return out;
}

TEST(HoldingMisses, ListedMissPassesAndUnlistedMissIsNamed)
{
    const Kit kit = test_kit();
    const std::string key = "tact:miller:testkit/audit_nor2/typical/A/fall";
    EXPECT_EQ(miller_key(kit, "audit_nor2", "typical", "A", Edge::Fall), key);

    EXPECT_TRUE(judge_holding_misses(kit, "typical", {with_miss("A", Edge::Fall, 0.523)}, rows({key})).empty());

    const auto problems = judge_holding_misses(kit, "typical", {with_miss("A", Edge::Fall, 0.523)}, {});
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(contains(problems[0], key)) << problems[0];
    EXPECT_TRUE(contains(problems[0], "52.3 % of vdd")) << problems[0];

    // a row for the other edge does not list this one
    const auto other = judge_holding_misses(kit, "typical", {with_miss("A", Edge::Fall, 0.523)},
                                            rows({"tact:miller:testkit/audit_nor2/typical/A/rise"}));
    EXPECT_EQ(other.size(), 2u);
}

TEST(HoldingMisses, RowWithoutMissMustBeRemoved)
{
    const Kit kit = test_kit();
    CellResult clean;
    clean.name = "audit_nor2";
    clean.ok = true;
    const std::string key = "tact:miller:testkit/audit_nor2/typical/B/rise";
    const auto problems = judge_holding_misses(kit, "typical", {clean}, rows({key}));
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(contains(problems[0], "must be removed")) << problems[0];

    // rows of another corner or of a cell not measured here are not judged
    EXPECT_TRUE(judge_holding_misses(kit, "typical", {clean},
                                     rows({"tact:miller:testkit/audit_nor2/slow/B/rise",
                                           "tact:miller:testkit/audit_ebufn/typical/A/fall"}))
                    .empty());
}

// ---------------------------------------------------------------------------
// Kit median of the corner
// ---------------------------------------------------------------------------
TEST(JudgeCorner, MedianJustPastTheLimitMustBeListed)
{
    EXPECT_EQ(judge_corner(10.0001, 10, true, false), CornerVerdict::UnlistedMiss);
    EXPECT_EQ(judge_corner(10.0001, 10, true, true), CornerVerdict::LeftOut);
    EXPECT_EQ(judge_corner(10.0, 10, true, false), CornerVerdict::Delivered);
    EXPECT_EQ(judge_corner(9.9999, 10, true, true), CornerVerdict::ListedPass);
}

TEST(JudgeCorner, SomeCellsAreNotJudgedButAListedCornerStaysOut)
{
    EXPECT_EQ(judge_corner(30, 10, false, false), CornerVerdict::NotJudged);
    EXPECT_EQ(judge_corner(3, 10, false, true), CornerVerdict::LeftOut);
}

TEST(JudgeCorner, MissingFigureFails)
{
    EXPECT_THROW(judge_corner(std::nan(""), 10, true, false), std::runtime_error);
    EXPECT_THROW(judge_corner(-1, 10, true, false), std::runtime_error);
}

TEST(JudgeCorner, KeyNamesKitAndCorner)
{
    EXPECT_EQ(corner_key(test_kit(), "typical"), "tact:corner:testkit/typical");
}

}  // namespace
}  // namespace tact
