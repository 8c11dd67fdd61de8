// ---------------------------------------------------------------------------
// cache_key_test.cpp
// Measurement keys against Liberty and state changes
// ---------------------------------------------------------------------------
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "audit/states.h"
#include "engine/harness.h"
#include "engine/netlist.h"
#include "engine/worker.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const std::string cases_dir = std::string(TACT_CASES_DIR) + "/harness";

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

// Key of nor2 pin A rising in state B=0, with harness.lib as given in `liberty`
class MeasurementKey : public ::testing::Test {
protected:
    void SetUp() override
    {
        kit = load_kit(std::string(TACT_SOURCE_DIR) + "/kits/sg13g2.toml");
        driver = prepare_netlists(kit, {kit.driver_cell}, (scratch.path() / "netlist").string(), TACT_SOURCE_DIR)
                     .at(kit.driver_cell);
        original = read_text(cases_dir + "/harness.lib");
    }

    std::string key(const std::string& liberty, const PinState* state = nullptr)
    {
        const fs::path path = scratch.path() / "harness.lib";
        std::ofstream(path) << liberty;
        const LibertyLibrary library = read_liberty(path.string());

        Job job;
        job.setup.kit = &kit;
        job.setup.corner = &kit.corner("typ_1p20V_25C");
        job.setup.shipped = &library;
        job.setup.cell = "tact_nor2";
        job.setup.netlists = {{kit.driver_cell, driver},
                              {"tact_nor2", read_subckt(cases_dir + "/tact_nor2.spice", "tact_nor2")}};
        job.setup.template_path = std::string(TACT_SOURCE_DIR) + "/decks/harness.sp";
        job.ngspice_version = "ngspice-45";
        job.file_digests = circuit_file_digests(job.setup);

        const Harness harness(job.setup);
        std::string deck;
        for (const auto& line : harness.deck()) deck += line + "\n";

        Measurement measurement{"A", Edge::Rise, {}};
        for (const auto& candidate : enumerate_states(library.cell("tact_nor2"), "A"))
            if (candidate.text() == "B=0") measurement.state = candidate;
        if (state) measurement.state = *state;
        commands = harness.script(measurement.pin, measurement.edge, measurement.state);
        return measurement_key(job, harness, deck, measurement);
    }

    Scratch scratch{"tact_cache_key"};
    Kit kit;
    Subckt driver;
    std::string original;
    std::vector<std::string> commands;
};

TEST_F(MeasurementKey, SameInputsGiveTheSameKey)
{
    EXPECT_EQ(key(original), key(original));
}

TEST_F(MeasurementKey, ChangedThresholdAttributeMisses)
{
    const std::string before = key(original);
    EXPECT_NE(key(replaced(original, "input_threshold_pct_rise      : 45;", "input_threshold_pct_rise      : 46;")),
              before);
}

TEST_F(MeasurementKey, ChangedFunctionStringMisses)
{
    // the same function spelled another way still changes the file the record was classed from
    const std::string before = key(original);
    EXPECT_NE(key(replaced(original, "function : \"!(A|B)\";", "function : \"!(A+B)\";")), before);
}

TEST_F(MeasurementKey, ChangedClassificationMisses)
{
    // B=0 with Y claimed held low: the same commands, another class
    const std::string before = key(original);
    const auto sensitizing_commands = commands;
    PinState held;
    held.sides = {{"B", false}};
    held.outputs["Y"] = OutputLevels{};
    ASSERT_EQ(state_class(held, Edge::Rise), StateClass::Holding);
    EXPECT_NE(key(original, &held), before);
    EXPECT_EQ(commands, sensitizing_commands);
}

}  // namespace
}  // namespace tact
