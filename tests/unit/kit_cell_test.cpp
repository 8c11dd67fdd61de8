// ---------------------------------------------------------------------------
// kit_cell_test.cpp
// Harness runs on three-state, multiplexer and flip-flop cells
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "audit/audit.h"
#include "audit/states.h"
#include "engine/kit.h"
#include "engine/netlist.h"
#include "engine/worker.h"
#include "liberty/reader.h"
#include "measure/choice.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

constexpr double fF = 1e-15;

// ---------------------------------------------------------------------------
// Harness runs in a worker process
// ---------------------------------------------------------------------------
struct CellRun {
    Kit kit;
    LibertyLibrary shipped;
    std::vector<Record> records;
    std::string error;
};

// Measures each case on the kit's own netlist of the cell (sky130 extracted
// by Magic) at the named corner, without the cache.
void run_cell(CellRun& run, const std::string& kit_name, const std::string& corner_name, const std::string& cell,
              const std::vector<Measurement>& measurements)
{
    run.kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", kit_name);
    const KitCorner& corner = run.kit.corner(corner_name);
    run.shipped = read_liberty(corner.liberty, {run.kit.driver_cell, cell});
    const Scratch scratch("tact_kit_cell_" + cell);

    Job job;
    job.setup.kit = &run.kit;
    job.setup.corner = &corner;
    job.setup.shipped = &run.shipped;
    job.setup.cell = cell;
    job.setup.netlists = prepare_netlists(run.kit, {run.kit.driver_cell, cell}, (scratch.path() / "netlist").string(),
                                          TACT_SOURCE_DIR);
    job.setup.template_path = std::string(TACT_SOURCE_DIR) + "/decks/harness.sp";
    job.measurements = measurements;
    job.label = cell;

    Task task;
    task.label = cell;
    task.work = [&job](const std::string& folder) { return measure_job(job, folder); };
    const JobResult result = job_result(run_tasks({task}, 1, (scratch.path() / "run").string()).front());
    if (!result.ok) {
        run.error = result.error;
        return;
    }
    run.records = result.records;
}

PinState named_state(const LibertyCell& cell, const std::string& pin, const std::string& text)
{
    for (const auto& state : enumerate_states(cell, pin))
        if (state.text() == text) return state;
    throw std::runtime_error(cell.name + " " + pin + " has no state '" + text + "'");
}

const Record& record_of(const std::vector<Record>& records, const std::string& pin, Edge edge,
                        const std::string& state)
{
    for (const auto& record : records)
        if (record.pin == pin && record.edge == edge && record.state == state) return record;
    throw std::runtime_error(pin + " " + edge_name(edge) + " '" + state + "' was not measured");
}

// ---------------------------------------------------------------------------
// ebufn_4 of both kits
// ---------------------------------------------------------------------------
struct ThreeStateCase {
    std::string kit, corner, cell;
};

class Ebufn : public ::testing::TestWithParam<ThreeStateCase> {};

TEST_P(Ebufn, EveryPinWithTheDriverOnAndOffAndADriverLeftOn)
{
    const ThreeStateCase& param = GetParam();
    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", param.kit);
    const LibertyLibrary shipped = read_liberty(kit.corner(param.corner).liberty, {param.cell});
    const LibertyCell& cell = shipped.cell(param.cell);

    std::vector<Measurement> plan;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        plan.push_back({"A", edge, named_state(cell, "A", "TE_B=0")});
        plan.push_back({"A", edge, named_state(cell, "A", "TE_B=1")});
        plan.push_back({"TE_B", edge, named_state(cell, "TE_B", "A=0")});
        plan.push_back({"TE_B", edge, named_state(cell, "TE_B", "A=1")});
        plan.push_back({"Z", edge, named_state(cell, "Z", "A=0 TE_B=1")});
        plan.push_back({"Z", edge, named_state(cell, "Z", "A=1 TE_B=1")});
    }

    // A measured with TE_B low while the state still claims the driver off
    PinState left_on = named_state(cell, "A", "TE_B=1");
    left_on.sides["TE_B"] = false;
    plan.push_back({"A", Edge::Rise, left_on});

    CellRun run;
    run_cell(run, param.kit, param.corner, param.cell, plan);
    ASSERT_TRUE(run.error.empty()) << run.error;
    ASSERT_EQ(run.records.size(), plan.size());

    const auto left_on_record = std::find_if(run.records.begin(), run.records.end(), [](const Record& record) {
        return record.pin == "A" && record.state == "TE_B=0" && record.state_class == StateClass::DriverOff;
    });
    ASSERT_NE(left_on_record, run.records.end());
    for (const auto& record : run.records) {
        if (&record == &*left_on_record) continue;
        SCOPED_TRACE(fmt::format("{} {} '{}'", record.pin, edge_name(record.edge), record.state));
        EXPECT_TRUE(record.verified) << record.verify_message;
        ASSERT_EQ(record.outputs.size(), 1u);
        const OutputCheck& z = record.outputs.front();
        std::printf("%s %s %-4s %s %-12s %-11s C_delay %6.3f fF  off %.3g A  end %+.1f %%\n", param.kit.c_str(),
                    param.cell.c_str(), record.pin.c_str(), edge_name(record.edge), record.state.c_str(),
                    class_name(record.state_class), record.windows.c_delay / fF, z.off_current,
                    100 * z.end_offset);
        if (z.role == OutputRole::Switches || z.role == OutputRole::Enables) {
            EXPECT_TRUE(z.crossed);
        }
        if (z.role != OutputRole::Switches && z.role != OutputRole::Holds) {
            EXPECT_GT(z.off_current, 0);
            EXPECT_LT(z.off_current, 1e-6);
        }
    }

    // classes of the states, per edge
    EXPECT_EQ(record_of(run.records, "A", Edge::Rise, "TE_B=0").state_class, StateClass::Sensitizing);
    EXPECT_EQ(record_of(run.records, "A", Edge::Rise, "TE_B=1").state_class, StateClass::DriverOff);
    EXPECT_EQ(record_of(run.records, "TE_B", Edge::Rise, "A=1").state_class, StateClass::TurnsOff);
    EXPECT_EQ(record_of(run.records, "TE_B", Edge::Fall, "A=1").state_class, StateClass::Sensitizing);
    EXPECT_EQ(record_of(run.records, "Z", Edge::Rise, "A=0 TE_B=1").state_class, StateClass::DriverOff);

    // the floating Z couples past its rail after the driver turns off
    const double above = record_of(run.records, "TE_B", Edge::Rise, "A=1").outputs.front().end_offset;
    const double below = record_of(run.records, "TE_B", Edge::Rise, "A=0").outputs.front().end_offset;
    EXPECT_GT(above, 0.01);
    EXPECT_LT(below, -0.01);

    // the driver left on fails by its current
    const Record& on = *left_on_record;
    EXPECT_FALSE(on.verified);
    EXPECT_NE(on.verify_message.find("so its driver is on"), std::string::npos) << on.verify_message;
    EXPECT_GT(on.outputs.front().off_current, 1e-4);
    try {
        choose_value({on});
        ADD_FAILURE() << "a driver left on gave a value";
    } catch (const ChoiceError& error) {
        EXPECT_NE(std::string(error.what()).find("driver_off state failed verification"), std::string::npos)
            << error.what();
    }

    // Z measured against its own driver stops the job, and the message names the current
    PinState fighting = named_state(cell, "Z", "A=1 TE_B=1");
    fighting.sides["TE_B"] = false;
    CellRun fight;
    run_cell(fight, param.kit, param.corner, param.cell, {{"Z", Edge::Fall, fighting}});
    EXPECT_NE(fight.error.find("Z draws"), std::string::npos) << fight.error;
    EXPECT_NE(fight.error.find("so its driver is on"), std::string::npos) << fight.error;
}

INSTANTIATE_TEST_SUITE_P(BothKits, Ebufn,
                         ::testing::Values(ThreeStateCase{"sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__ebufn_4"},
                                           ThreeStateCase{"sg13g2", "typ_1p20V_25C", "sg13g2_ebufn_4"}),
                         [](const auto& info) { return info.param.kit; });

// ---------------------------------------------------------------------------
// mux2i_2 held output at the fast corner
// ---------------------------------------------------------------------------
TEST(Mux2iFast, FallingDataInputsKeepTheirWrittenValues)
{
    // Y held high while A0 or A1 falls bumps by about a tenth of the supply at ff
    const std::string name = "sky130_fd_sc_hd__mux2i_2";
    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sky130hd");
    const LibertyLibrary shipped = read_liberty(kit.corner("ff_n40C_1v95").liberty, {name});
    const LibertyCell& cell = shipped.cell(name);

    std::vector<Measurement> plan;
    for (const std::string pin : {"A0", "A1"})
        for (const auto& state : enumerate_states(cell, pin)) plan.push_back({pin, Edge::Fall, state});

    CellRun run;
    run_cell(run, "sky130hd", "ff_n40C_1v95", name, plan);
    ASSERT_TRUE(run.error.empty()) << run.error;

    for (const std::string pin : {"A0", "A1"}) {
        SCOPED_TRACE(pin);
        std::vector<Record> records;
        double bump = 0;
        for (const auto& record : run.records) {
            if (record.pin != pin) continue;
            records.push_back(record);
            if (record.state_class != StateClass::Holding) continue;
            EXPECT_TRUE(record.verified) << record.state << ": " << record.verify_message;
            bump = std::max(bump, record.outputs.front().max_deviation);
        }
        PinEdgeValue value;
        ASSERT_NO_THROW(value = choose_value(records));
        std::printf("%s fall: C_delay %.3f fF in '%s', peak bump %.2f %% of vdd\n", pin.c_str(),
                    value.c_delay / fF, value.state.c_str(), 100 * bump);
        EXPECT_TRUE(value.from_sensitizing);
        EXPECT_TRUE(value.miller_delay.has_value()) << value.miller_note;

        // the review saw 10.5 and 10.7 % here, past the old 10 % band
        EXPECT_GT(bump, 0.08);
    }
}

// ---------------------------------------------------------------------------
// sdfxtp_1 stored state and read
// ---------------------------------------------------------------------------
PinState edge_state(const LibertyCell& cell, const std::string& pin, Edge edge, const std::string& text)
{
    for (const auto& state : enumerate_states(cell, pin, edge))
        if (state.text() == text) return state;
    throw std::runtime_error(cell.name + " " + pin + " has no state '" + text + "'");
}

TEST(FlipFlop, StoredStateIsSetByAPulseAndReadAfterTheEdge)
{
    const std::string name = "sky130_fd_sc_hd__sdfxtp_1";
    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sky130hd");
    const LibertyLibrary shipped = read_liberty(kit.corner("tt_025C_1v80").liberty, {name});
    const LibertyCell& cell = shipped.cell(name);

    const PinState data = edge_state(cell, "D", Edge::Rise, "CLK=0 SCD=0 SCE=0 IQ=0");
    const PinState toggling = edge_state(cell, "CLK", Edge::Rise, "D=1 SCD=0 SCE=0 IQ=0");
    const PinState held = edge_state(cell, "CLK", Edge::Rise, "D=0 SCD=0 SCE=0 IQ=0");

    // store pulse taken with D high, so Q is high at the edge where the state says low
    PinState wrong_store = data;
    wrong_store.sequence->store["D"] = true;

    // the read expects the stored state, but the edge has loaded D
    PinState wrong_read = data;
    wrong_read.sequence->read["Q"] = false;

    CellRun run;
    run_cell(run, "sky130hd", "tt_025C_1v80", name,
             {{"D", Edge::Rise, data}, {"CLK", Edge::Rise, toggling}, {"CLK", Edge::Rise, held},
              {"D", Edge::Rise, wrong_store}, {"D", Edge::Rise, wrong_read}});
    ASSERT_TRUE(run.error.empty()) << run.error;
    ASSERT_EQ(run.records.size(), 5u);

    for (size_t k = 0; k < 3; ++k) {
        const Record& record = run.records[k];
        SCOPED_TRACE(fmt::format("{} '{}'", record.pin, record.state));
        EXPECT_TRUE(record.verified) << record.verify_message;
        EXPECT_EQ(record.windows.direction, 1);
        std::printf("%s %-3s rise %-24s %-11s C_delay %6.3f fF\n", name.c_str(), record.pin.c_str(),
                    record.state.c_str(), class_name(record.state_class), record.windows.c_delay / fF);
    }
    EXPECT_EQ(run.records[1].state_class, StateClass::Sensitizing);
    EXPECT_TRUE(run.records[1].outputs.front().crossed);
    EXPECT_EQ(run.records[2].state_class, StateClass::Holding);

    // the audit of this corner wrote 1.584 fF for D rise and 1.664 fF for CLK rise
    EXPECT_NEAR(run.records[0].windows.c_delay, 1.584 * fF, 0.05 * fF);
    EXPECT_NEAR(run.records[1].windows.c_delay, 1.664 * fF, 0.05 * fF);

    EXPECT_FALSE(run.records[3].verified);
    EXPECT_NE(run.records[3].verify_message.find("Q starts at"), std::string::npos) << run.records[3].verify_message;
    EXPECT_FALSE(run.records[4].verified);
    EXPECT_NE(run.records[4].verify_message.find("Q reads"), std::string::npos) << run.records[4].verify_message;
}

}  // namespace
}  // namespace tact
