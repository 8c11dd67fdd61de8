// ---------------------------------------------------------------------------
// ring_report_test.cpp
// Ring attribution, measured frequencies and report
// ---------------------------------------------------------------------------
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gtest/gtest.h>

#include "ring/report.h"
#include "scratch.h"

namespace fs = std::filesystem;
using namespace tact;

namespace {

const fs::path cases = fs::path(TACT_CASES_DIR) / "ring";

// way 1 1000 ps, way 2 900 ps, way 3 850 ps, way 4 960 ps, 11 stages
RingRow hand_row()
{
    RingRow row;
    row.kit = "sky130hd";
    row.library = "sky130_fd_sc_hd";
    row.corner = "tt_025C_1v80";
    row.ring = "inv_1";
    row.cell = "sky130_fd_sc_hd__inv_1";
    row.stages = 11;
    row.way1 = 1000e-12;
    row.way2 = 900e-12;
    row.way3 = 850e-12;
    row.way4 = 960e-12;
    row.timing = "written";
    row.rise = {20e-12, 2e-15, 30e-12, 28e-12, 21e-12, 32e-12, 30e-12, {}};
    row.fall = {18e-12, 2e-15, 20e-12, 21e-12, 19e-12, 22e-12, 22.5e-12, {}};
    return row;
}

std::vector<RingRow> report_rows()
{
    std::vector<RingRow> rows;
    for (const char* kit : {"sky130hd", "sg13g2"})
        for (const char* ring : {"inv_1", "a221oi_1"}) {
            RingRow row = hand_row();
            row.kit = kit;
            row.ring = ring;
            row.stages = std::string(ring) == "inv_1" ? 11 : 7;
            row.corner = std::string(kit) == "sky130hd" ? "tt_025C_1v80" : "typ_1p20V_25C";
            rows.push_back(row);
        }
    return rows;
}

}  // namespace

// ---------------------------------------------------------------------------
// Attribution
// ---------------------------------------------------------------------------
TEST(RingAttribution, AgreesWithAHandCalculation)
{
    const Attribution parts = attribute(hand_row());

    // way 3 -15 %, capacitance -5 %, table 11 * (2 - 1) ps = +1.1 %,
    // waveform -11 * (2 - 0.5) ps = -1.65 %, residue -15 + 5 - 1.1 + 1.65
    EXPECT_NEAR(parts.way2_error, -0.10, 1e-12);
    EXPECT_NEAR(parts.way3_error, -0.15, 1e-12);
    EXPECT_NEAR(parts.capacitance, -0.05, 1e-12);
    EXPECT_NEAR(parts.table, 0.011, 1e-12);
    EXPECT_NEAR(parts.waveform, -0.0165, 1e-12);
    EXPECT_NEAR(parts.residue, -0.0945, 1e-12);
    EXPECT_FALSE(parts.extraction);
    EXPECT_FALSE(parts.model_set);
}

TEST(RingAttribution, SlowerTableAddsAndSlowerRingStageSubtracts)
{
    RingRow row = hand_row();
    row.rise.table_delay = 40e-12;   // table 12 ps slower than the ramp run
    row.fall.table_delay = 21e-12;
    row.rise.ring_delay = 30e-12;    // ring stage as fast as its ramp copy
    row.fall.ring_delay = 24.5e-12;  // ring stage 2 ps slower
    const Attribution parts = attribute(row);
    EXPECT_NEAR(parts.table, 11 * 12e-12 / 1000e-12, 1e-12);
    EXPECT_NEAR(parts.waveform, -11 * 2e-12 / 1000e-12, 1e-12);
}

TEST(RingAttribution, ExtractionAndModelSetAgainstWayOne)
{
    RingRow row = hand_row();
    row.schematic = 950e-12;
    row.discrete = 1020e-12;
    const Attribution parts = attribute(row);
    ASSERT_TRUE(parts.extraction && parts.model_set);
    EXPECT_NEAR(*parts.extraction, 0.05, 1e-12);
    EXPECT_NEAR(*parts.model_set, -0.02, 1e-12);
}

TEST(RingAttribution, MissingPeriodFails)
{
    RingRow row = hand_row();
    row.way3 = 0;
    EXPECT_THROW(attribute(row), std::runtime_error);
    row = hand_row();
    row.way1 = std::nan("");
    EXPECT_THROW(attribute(row), std::runtime_error);
    row = hand_row();
    row.discrete = -1e-12;
    EXPECT_THROW(attribute(row), std::runtime_error);
    row = hand_row();
    row.way4 = 0;
    EXPECT_THROW(attribute(row), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Ring gate
// ---------------------------------------------------------------------------
// inv_1 at -10.1 % or -9.9 % of way 1, a221oi_1 at +3 %
std::vector<RingRow> gate_rows(double inv_way4)
{
    RingRow inv = hand_row();
    inv.corner = "ff_n40C_1v95";
    inv.way4 = inv_way4;
    RingRow aoi = inv;
    aoi.ring = "a221oi_1";
    aoi.cell = "sky130_fd_sc_hd__a221oi_1";
    aoi.stages = 7;
    aoi.way4 = 1030e-12;
    return {inv, aoi};
}

std::vector<PendingRow> inv_listed(const std::string& reason)
{
    return {{"sky130hd_timing:liberty:sky130_fd_sc_hd__inv_1/ff_n40C_1v95/present", reason, 7}};
}

TEST(RingGate, JustPastTheLimitOnEitherSide)
{
    EXPECT_EQ(judge_ring(-0.101, true, false), RingVerdict::UnlistedMiss);
    EXPECT_EQ(judge_ring(-0.099, true, false), RingVerdict::Written);
    EXPECT_EQ(judge_ring(+0.101, true, false), RingVerdict::UnlistedMiss);
    EXPECT_EQ(judge_ring(+0.099, true, false), RingVerdict::Written);
    EXPECT_EQ(judge_ring(-0.101, true, true), RingVerdict::LeftOut);
    EXPECT_EQ(judge_ring(-0.099, true, true), RingVerdict::ListedPass);
    EXPECT_EQ(judge_ring(-0.5, false, false), RingVerdict::NotJudged);
    EXPECT_THROW(judge_ring(-0.5, false, true), std::runtime_error);
    EXPECT_THROW(judge_ring(std::nan(""), true, false), std::runtime_error);
}

// The patch library is written by the audit and never by the ring gate, so
// inv_1 keeps its pin groups there in both cases.
TEST(RingGate, ListedMissLeavesOnlyItsCellOutOfTheTimingLibrary)
{
    const std::string reason = std::string(ring_left_out_reason) + " ring inv_1 way 4 -10.10 %";
    auto rows = gate_rows(899e-12);
    RingGate gate = apply_ring_gate(rows, true, inv_listed(reason));
    EXPECT_TRUE(gate.errors.empty()) << gate.errors.front();
    EXPECT_EQ(gate.written_cells, std::vector<std::string>{"sky130_fd_sc_hd__a221oi_1"});
    EXPECT_EQ(rows[0].timing, "ring miss");
    EXPECT_EQ(rows[1].timing, "written");
    ASSERT_EQ(gate.notes.size(), 1u);
    EXPECT_NE(gate.notes[0].find("-10.10 %"), std::string::npos) << gate.notes[0];

    rows = gate_rows(901e-12);
    gate = apply_ring_gate(rows, true, {});
    EXPECT_TRUE(gate.errors.empty());
    EXPECT_EQ(gate.written_cells,
              (std::vector<std::string>{"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a221oi_1"}));
}

TEST(RingGate, UnlistedMissAndListedPassFail)
{
    auto rows = gate_rows(899e-12);
    RingGate gate = apply_ring_gate(rows, true, {});
    ASSERT_EQ(gate.errors.size(), 1u);
    EXPECT_NE(gate.errors[0].find("does not list sky130hd_timing:liberty:sky130_fd_sc_hd__inv_1/ff_n40C_1v95/present"),
              std::string::npos) << gate.errors[0];

    rows = gate_rows(901e-12);
    gate = apply_ring_gate(rows, true, inv_listed(std::string(ring_left_out_reason) + " ring inv_1"));
    ASSERT_EQ(gate.errors.size(), 1u);
    EXPECT_NE(gate.errors[0].find("must be removed"), std::string::npos) << gate.errors[0];

    // a cell listed for its tables stays out whatever its ring gives
    rows = gate_rows(901e-12);
    gate = apply_ring_gate(rows, true, inv_listed("tool: the arcs check of its tables misses"));
    EXPECT_TRUE(gate.errors.empty());
    EXPECT_EQ(rows[0].timing, "listed");
    EXPECT_EQ(gate.written_cells, std::vector<std::string>{"sky130_fd_sc_hd__a221oi_1"});
}

TEST(RingGate, ListedCornerWritesNoLibraryAndStillJudgesItsRings)
{
    const std::vector<PendingRow> corner = {{"sky130hd_timing:liberty:ff_n40C_1v95/present", "left out: its tables", 3}};
    auto rows = gate_rows(901e-12);
    RingGate gate = apply_ring_gate(rows, true, corner);
    EXPECT_TRUE(gate.errors.empty());
    EXPECT_TRUE(gate.written_cells.empty());
    EXPECT_EQ(rows[0].timing, "listed");
    EXPECT_EQ(rows[1].timing, "listed");

    rows = gate_rows(899e-12);
    gate = apply_ring_gate(rows, true, corner);
    ASSERT_EQ(gate.errors.size(), 1u);
    EXPECT_EQ(rows[0].timing, "ring miss");

    rows = gate_rows(901e-12);
    EXPECT_THROW(apply_ring_gate(rows, false, corner), std::runtime_error);
}

TEST(RingGate, CornerNotBuiltIsReportedOnly)
{
    auto rows = gate_rows(500e-12);
    const RingGate gate = apply_ring_gate(rows, false, {});
    EXPECT_TRUE(gate.errors.empty());
    EXPECT_TRUE(gate.written_cells.empty());
    EXPECT_EQ(rows[0].timing, "candidate");

    rows[0].way4 = 0;
    EXPECT_THROW(apply_ring_gate(rows, true, {}), std::runtime_error);
}

TEST(RingRowJson, RoundTrip)
{
    RingRow row = hand_row();
    row.schematic = 950e-12;
    const RingRow back = nlohmann::json(row).get<RingRow>();
    EXPECT_EQ(back.kit, row.kit);
    EXPECT_EQ(back.stages, row.stages);
    EXPECT_DOUBLE_EQ(back.way3, row.way3);
    EXPECT_DOUBLE_EQ(back.way4, row.way4);
    EXPECT_EQ(back.timing, "written");
    ASSERT_TRUE(back.schematic);
    EXPECT_FALSE(back.discrete);
    EXPECT_DOUBLE_EQ(back.fall.waveform_delay, row.fall.waveform_delay);
}

// ---------------------------------------------------------------------------
// Measured frequencies
// ---------------------------------------------------------------------------
TEST(RingMeasured, ReadsTheMadeUpFile)
{
    const MeasuredFile file = read_measured((cases / "measured.csv").string());
    EXPECT_NE(file.source.find("not silicon data"), std::string::npos);
    ASSERT_EQ(file.rows.size(), 4u);
    EXPECT_EQ(file.rows[1].ring, "a221oi_1");
    EXPECT_EQ(file.rows[1].stages, 7);
    EXPECT_EQ(file.rows[1].line, 4);
    EXPECT_NO_THROW(match_measured(file, report_rows()));
}

namespace {

std::string failure_of(const std::function<void()>& work)
{
    try {
        work();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(RingMeasured, GarbledRowNamesTheLine)
{
    const std::string path = (cases / "measured_garbled.csv").string();
    EXPECT_EQ(failure_of([&] { read_measured(path); }).find(path + ":4:"), 0u);
}

TEST(RingMeasured, UnknownKitNamesTheLine)
{
    const std::string path = (cases / "measured_nokit.csv").string();
    const MeasuredFile file = read_measured(path);
    const std::string message = failure_of([&] { match_measured(file, report_rows()); });
    EXPECT_EQ(message.find(path + ":4:"), 0u) << message;
    EXPECT_NE(message.find("nokit"), std::string::npos);
}

TEST(RingMeasured, RingNotInTheReportNamesTheLine)
{
    const std::string path = (cases / "measured_unknown_ring.csv").string();
    const MeasuredFile file = read_measured(path);
    EXPECT_EQ(failure_of([&] { match_measured(file, report_rows()); }).find(path + ":4:"), 0u);
}

TEST(RingMeasured, OtherStageCountFails)
{
    MeasuredFile file = read_measured((cases / "measured.csv").string());
    file.rows[0].stages = 13;
    EXPECT_NE(failure_of([&] { match_measured(file, report_rows()); }).find(":3:"), std::string::npos);
}

TEST(RingMeasured, MissingSourceOrFileFails)
{
    EXPECT_NE(failure_of([&] { read_measured((cases / "measured_no_source.csv").string()); }).find("source"),
              std::string::npos);
    EXPECT_THROW(read_measured((cases / "absent.csv").string()), std::runtime_error);
}

TEST(RingMeasured, BadValuesFail)
{
    const Scratch scratch("tact_ring_measured");
    const fs::path& folder = scratch.path();
    const std::string head = "# source: made-up values for the tests of tact ring, not silicon data\n"
                             "kit,ring,stages,corner,frequency_mhz\n";
    for (const char* body : {"sky130hd,inv_1,11,tt_025C_1v80,0\n", "sky130hd,inv_1,11,tt_025C_1v80,-5\n",
                                    "sky130hd,inv_1,11,tt_025C_1v80,12x\n", "sky130hd,inv_1,eleven,tt_025C_1v80,1\n",
                                    "sky130hd,,11,tt_025C_1v80,1\n",
                                    "sky130hd,inv_1,11,tt_025C_1v80,1\nsky130hd,inv_1,11,tt_025C_1v80,2\n",
                                    "sky130hd,inv_1,11,tt_025C_1v80,1,7\n"}) {
        const fs::path path = folder / "bad.csv";
        std::ofstream(path) << head << body;
        EXPECT_NE(failure_of([&] { read_measured(path.string()); }).find(path.string() + ":"), std::string::npos)
            << body;
    }
    const fs::path header_only = folder / "header.csv";
    std::ofstream(header_only) << head;
    EXPECT_THROW(read_measured(header_only.string()), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------
TEST(RingReport, FirstLinesStateTheSourceOfTheMeasuredFile)
{
    const auto measured = read_measured((cases / "measured.csv").string());
    std::ostringstream text;
    write_ring_text(text, "tact ring", report_rows(), measured);
    std::istringstream lines(text.str());
    std::string first, second, third;
    std::getline(lines, first);
    std::getline(lines, second);
    std::getline(lines, third);
    EXPECT_EQ(first, "Generated by: tact ring");
    EXPECT_NE(third.find("not silicon data"), std::string::npos);

    // 1200 MHz is 833.3 ps, and way 1 is 1000 ps
    EXPECT_NE(text.str().find("833.3"), std::string::npos);
    EXPECT_NE(text.str().find("+20.00"), std::string::npos);
}

TEST(RingReport, CsvHoldsEveryRingWithItsMeasuredFrequency)
{
    const auto measured = read_measured((cases / "measured.csv").string());
    std::ostringstream csv;
    write_ring_csv(csv, report_rows(), measured);
    std::istringstream lines(csv.str());
    std::string line;
    int count = 0;
    std::getline(lines, line);
    EXPECT_EQ(line.rfind("kit,ring,stages,corner,", 0), 0u);
    while (std::getline(lines, line)) {
        ++count;
        EXPECT_EQ(std::count(line.begin(), line.end(), ','), 22) << line;
    }
    EXPECT_EQ(count, 4);
    EXPECT_NE(csv.str().find("sky130hd,inv_1,11,tt_025C_1v80,written,written,1000.00,900.00,850.00,960.00,-10.000,"
                             "-15.000,-4.000,-5.000,1.100,-1.650,-9.450,,,,,1200.000,833.33"),
              std::string::npos)
        << csv.str();
}
