// ---------------------------------------------------------------------------
// harness_test.cpp
// Harness deck, commands, evaluation and linear capacitor recovery
// ---------------------------------------------------------------------------
#include "engine/harness.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <fmt/format.h>
#include <sys/wait.h>

#include <gtest/gtest.h>

#include "expect.h"

#include "audit/states.h"
#include "child_process.h"
#include "engine/text.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const std::string cases_dir     = std::string(TACT_CASES_DIR) + "/harness";
const std::string template_path = std::string(TACT_SOURCE_DIR) + "/decks/harness.sp";
const std::string kit_path      = std::string(TACT_SOURCE_DIR) + "/kits/sg13g2.toml";
const std::string typical       = "typ_1p20V_25C";

constexpr double fF  = 1e-15;
constexpr double ps  = 1e-12;
constexpr double vdd = 1.2;

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

// ---------------------------------------------------------------------------
// Shared kit, library and driver netlist
// ---------------------------------------------------------------------------
// Built once per process. The netlist folder is removed at exit, which the
// forked simulator child skips because it leaves through _exit.
struct Bench {
    Scratch scratch{"tact_harness"};
    Kit kit;
    LibertyLibrary library;
    Subckt driver;

    Bench()
    {
        kit = load_kit(kit_path);
        library = read_liberty(cases_dir + "/harness.lib");
        driver = prepare_netlists(kit, {kit.driver_cell}, scratch.path().string(), TACT_SOURCE_DIR)
                     .at(kit.driver_cell);
    }
};

const Bench& bench()
{
    static std::unique_ptr<Bench> instance;
    if (!instance) instance = std::make_unique<Bench>();
    return *instance;
}

Harness make_harness(const std::string& cell)
{
    const Bench& b = bench();
    HarnessSetup setup;
    setup.kit           = &b.kit;
    setup.corner        = &b.kit.corner(typical);
    setup.shipped       = &b.library;
    setup.cell          = cell;
    setup.netlists      = {{b.kit.driver_cell, b.driver},
                           {cell, read_subckt(cases_dir + "/" + cell + ".spice", cell)}};
    setup.template_path = template_path;
    return Harness(setup);
}

PinState state_of(std::map<std::string, bool> sides)
{
    PinState state;
    state.sides = std::move(sides);
    return state;
}

// enumerated state of a test cell, by its text
PinState state_named(const std::string& cell, const std::string& pin, const std::string& text)
{
    for (const auto& state : enumerate_states(bench().library.cell(cell), pin))
        if (state.text() == text) return state;
    ADD_FAILURE() << cell << " " << pin << " has no state '" << text << "'";
    return {};
}

// ---------------------------------------------------------------------------
// Linear capacitor recovery
// ---------------------------------------------------------------------------
struct LinearCase {
    std::string pin;
    Edge        edge;
    PinState    state;
};

// one line per measurement: pin, edge, C_delay, C_slew, driver delay, direction, verified
std::pair<int, std::string> run_in_child(const Harness& harness, const std::vector<LinearCase>& cases,
                                         const fs::path& run_folder)
{
    return simulate_in_child(
        [&](Session& session) {
            std::string report;
            harness.load(session);
            for (const auto& item : cases) {
                const Record record = harness.measure(session, item.pin, item.edge, item.state);
                report += fmt::format("{} {} {:.9e} {:.9e} {:.9e} {} {}\n", item.pin, edge_name(item.edge),
                                      record.windows.c_delay, record.windows.c_slew, record.driver_delay,
                                      record.windows.direction, record.verified ? 1 : 0);
            }
            report += fmt::format("loads {} transients {}\n", session.model_loads(), session.transients());
            return report;
        },
        run_folder);
}

TEST(HarnessLinear, RecoversInputAndOutputCapacitors)
{
    const Harness harness = make_harness("tact_linear_cap");
    ASSERT_EQ(harness.measured_pins(), (std::vector<std::string>{"A", "Z"}));

    // three_state of Z is always true, so A sees Z off and Z is measured with A held
    const std::vector<LinearCase> cases = {
        {"A", Edge::Rise, state_named("tact_linear_cap", "A", "")},
        {"A", Edge::Fall, state_named("tact_linear_cap", "A", "")},
        {"Z", Edge::Rise, state_named("tact_linear_cap", "Z", "A=1")},
        {"Z", Edge::Fall, state_named("tact_linear_cap", "Z", "A=1")},
    };

    const Scratch run_folder("tact_harness_run");
    const auto [status, report] = run_in_child(harness, cases, run_folder.path());
    ASSERT_EQ(status, 0) << report;

    std::map<std::string, std::pair<double, double>> values;
    std::istringstream lines(report);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string pin, edge;
        words >> pin >> edge;
        if (pin == "loads") {
            EXPECT_EQ(line, "loads 1 transients 4") << "the models must load once for every measurement";
            continue;
        }
        double c_delay = 0, c_slew = 0, driver_delay = 0;
        int direction = 0, verified = 0;
        ASSERT_TRUE(words >> c_delay >> c_slew >> driver_delay >> direction >> verified) << line;
        EXPECT_EQ(direction, edge == "rise" ? 1 : -1) << line;
        EXPECT_EQ(verified, 1) << line;
        EXPECT_GT(driver_delay, 0) << line;
        values[pin + " " + edge] = {c_delay, c_slew};
    }
    ASSERT_EQ(values.size(), 4u) << report;

    const std::map<std::string, double> expected = {
        {"A rise", 5 * fF}, {"A fall", 5 * fF}, {"Z rise", 3 * fF}, {"Z fall", 3 * fF}};
    for (const auto& [key, capacitance] : expected) {
        SCOPED_TRACE(key);
        ASSERT_EQ(values.count(key), 1u) << report;
        EXPECT_NEAR(values[key].first, capacitance, 0.1 * fF) << "C_delay";
        EXPECT_NEAR(values[key].second, capacitance, 0.1 * fF) << "C_slew";
    }
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------
TEST(HarnessDeck, ConnectsCellPortsByName)
{
    const Harness harness = make_harness("tact_linear_cap");
    const auto& deck = harness.deck();
    ASSERT_FALSE(deck.empty());
    EXPECT_EQ(deck.front().rfind("* TACT harness sg13g2 tact_linear_cap " + typical, 0), 0u) << deck.front();

    // subckt order is VSS Z VDD A
    const auto dut = std::find_if(deck.begin(), deck.end(), [](const std::string& l) { return l.rfind("xdut ", 0) == 0; });
    ASSERT_NE(dut, deck.end());
    EXPECT_EQ(*dut, "xdut 0 pin_z vdd pin_a tact_linear_cap");

    // driver subckt order is Y A VDD VSS
    const auto driver = std::find_if(deck.begin(), deck.end(),
                                     [](const std::string& l) { return l.rfind("xdriver_a ", 0) == 0; });
    ASSERT_NE(driver, deck.end());
    EXPECT_EQ(*driver, "xdriver_a drive_out_a drive_in_a vdd 0 sg13g2_inv_1");

    for (const auto& text : deck) EXPECT_FALSE(contains(text, "{")) << "unfilled placeholder: " << text;
}

TEST(HarnessDeck, DriverThatDoesNotInvertFails)
{
    // tact_linear_cap has function A on Z, so as a driver it buffers
    const Bench& b = bench();
    Kit kit = b.kit;
    kit.driver_cell   = "tact_linear_cap";
    kit.driver_output = "Z";
    HarnessSetup setup;
    setup.kit           = &kit;
    setup.corner        = &kit.corner(typical);
    setup.shipped       = &b.library;
    setup.cell          = "tact_nor2";
    setup.netlists      = {{"tact_linear_cap", read_subckt(cases_dir + "/tact_linear_cap.spice", "tact_linear_cap")},
                           {"tact_nor2", read_subckt(cases_dir + "/tact_nor2.spice", "tact_nor2")}};
    setup.template_path = template_path;
    const std::string message = error_of([&] { Harness harness(setup); });
    EXPECT_TRUE(contains(message, "inverter")) << message;
}

// ---------------------------------------------------------------------------
// Synthetic transients
// ---------------------------------------------------------------------------
using Corners = std::vector<std::pair<double, double>>;   // (time, value), piecewise linear

double at(const Corners& wave, double t)
{
    if (t <= wave.front().first) return wave.front().second;
    for (size_t k = 1; k < wave.size(); ++k)
        if (t <= wave[k].first) {
            const auto& [t0, v0] = wave[k - 1];
            const auto& [t1, v1] = wave[k];
            return v0 + (t - t0) / (t1 - t0) * (v1 - v0);
        }
    return wave.back().second;
}

constexpr double stop       = 1500 * ps;
constexpr double pin_start  = 60 * ps;    // pin edge lags the driver input by 10 ps
constexpr double pin_end    = 110 * ps;
constexpr double step_guard = 1e-3 * ps;  // current steps are resolved to 1 fs

struct Synthetic {
    double capacitance = 2 * fF;
    double pin_final   = 1.0;             // share of the rail swing reached by the pin
    double end         = pin_end;         // end of the pin's ramp
    Corners output;                       // Y, empty for none
};

// Every wave on a 1 ps grid plus its own corners
Transient sampled(double end, const std::vector<std::pair<std::string, Corners>>& waves)
{
    std::vector<double> time;
    for (int k = 0; k * ps <= end + 1e-6 * ps; ++k) time.push_back(k * ps);
    for (const auto& wave : waves)
        for (const auto& point : wave.second) time.push_back(point.first);
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end(),
                           [](double a, double b) { return std::fabs(a - b) < 1e-6 * ps; }),
               time.end());

    Transient run;
    run.time = time;
    for (const auto& [name, wave] : waves) {
        auto& values = run.vectors[name];
        for (double t : time) values.push_back(at(wave, t));
    }
    return run;
}

// Pin A ramps linearly from 60 ps to 110 ps and the sense current is the
// exact charging current of a linear capacitor, on a 1 ps grid.
Transient synthetic(Edge edge, const Synthetic& shape)
{
    const bool rise = edge == Edge::Rise;
    const double swing = shape.pin_final * vdd;
    const double from = rise ? 0.0 : vdd;
    const double to = rise ? swing : vdd - swing;
    const double current = (to - from) * shape.capacitance / (shape.end - pin_start);

    const Corners pin = {{0, from}, {pin_start, from}, {shape.end, to}, {stop, to}};
    const Corners sense = {{0, 0}, {pin_start - step_guard, 0}, {pin_start, current}, {shape.end, current},
                           {shape.end + step_guard, 0}, {stop, 0}};
    const Corners drive = {{0, rise ? vdd : 0.0}, {50 * ps, rise ? vdd : 0.0},
                           {100 * ps, rise ? 0.0 : vdd}, {stop, rise ? 0.0 : vdd}};

    std::vector<std::pair<std::string, Corners>> waves = {
        {"pin_a", pin}, {"vsense_a#branch", sense}, {"drive_in_a", drive}};
    if (!shape.output.empty()) waves.push_back({"pin_y", shape.output});
    return sampled(stop, waves);
}

// Y = !(A|B) at the side level of B
PinState nor_state(bool b)
{
    const LibertyCell& cell = bench().library.cell("tact_nor2");
    for (const auto& state : enumerate_states(cell, "A"))
        if (state.sides.at("B") == b) return state;
    ADD_FAILURE() << "no state with B=" << b;
    return {};
}

// Y falls from the rail to `low` (a share of vdd) between 80 and 130 ps
Corners falling_output(double low) { return {{0, vdd}, {80 * ps, vdd}, {130 * ps, low * vdd}, {stop, low * vdd}}; }
Corners rising_output() { return {{0, 0}, {80 * ps, 0}, {130 * ps, vdd}, {stop, vdd}}; }
Corners bump(double first, double second)
{
    return {{0, 0}, {60 * ps, 0}, {100 * ps, first * vdd}, {200 * ps, 0}, {300 * ps, second * vdd}, {400 * ps, 0},
            {stop, 0}};
}

class HarnessEvaluate : public ::testing::Test {
protected:
    void SetUp() override { harness = std::make_unique<Harness>(make_harness("tact_nor2")); }
    std::unique_ptr<Harness> harness;
};

TEST_F(HarnessEvaluate, CapacitanceAndDriverDelayMatchHandValues)
{
    // Rise: driver input falls through 55 % at 72.5 ps, pin rises through 60 % at 90 ps.
    // Fall: driver input rises through 45 % at 72.5 ps, pin falls through 40 % at 90 ps.
    const PinState state = nor_state(false);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        SCOPED_TRACE(edge_name(edge));
        Synthetic shape;
        shape.capacitance = 2 * fF;
        shape.output = edge == Edge::Rise ? falling_output(0) : rising_output();
        const Record record = harness->evaluate(synthetic(edge, shape), {}, "A", edge, state);
        EXPECT_NEAR(record.windows.c_delay, 2 * fF, 1e-3 * fF);
        EXPECT_NEAR(record.windows.c_slew, 2 * fF, 1e-3 * fF);
        EXPECT_NEAR(record.driver_delay, 17.5 * ps, 1e-3 * ps);
        EXPECT_EQ(record.windows.direction, edge == Edge::Rise ? 1 : -1);
        EXPECT_EQ(record.state, "B=0");
        EXPECT_EQ(record.state_class, StateClass::Sensitizing);
        EXPECT_TRUE(record.verified) << record.verify_message;
    }
}

TEST_F(HarnessEvaluate, SensitizingOutputCrossingIsVerified)
{
    Synthetic shape;
    shape.output = falling_output(0);
    const Record record = harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, nor_state(false));
    EXPECT_TRUE(record.verified) << record.verify_message;
    ASSERT_EQ(record.outputs.size(), 1u);
    EXPECT_EQ(record.outputs[0].pin, "Y");
    EXPECT_TRUE(record.outputs[0].crossed);

    // falling output through 40 % at 80 + 0.6 * 50 ps
    EXPECT_NEAR(record.outputs[0].t_cross, 110 * ps, 1e-3 * ps);
}

TEST_F(HarnessEvaluate, SensitizingOutputShortOfThresholdIsNotVerified)
{
    // stops at 41 %, above the 40 % fall threshold but past the 60 % rise one
    Synthetic shape;
    shape.output = falling_output(0.41);
    const Record record = harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, nor_state(false));
    EXPECT_FALSE(record.verified);
    EXPECT_TRUE(contains(record.verify_message, "Y")) << record.verify_message;
    EXPECT_TRUE(contains(record.verify_message, "does not cross")) << record.verify_message;
    ASSERT_EQ(record.outputs.size(), 1u);
    EXPECT_FALSE(record.outputs[0].crossed);

    // just past it, the same output is verified
    shape.output = falling_output(0.39);
    const Record past = harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, nor_state(false));
    EXPECT_TRUE(past.verified) << past.verify_message;
}

TEST_F(HarnessEvaluate, HoldingOutputBumpBelowThresholdIsVerified)
{
    // B=1 holds Y low; a bump to 44 % stays under the 45 % rising input threshold
    const PinState state = nor_state(true);
    ASSERT_EQ(state_class(state, Edge::Rise), StateClass::Holding);
    for (const auto& output : {bump(0.44, 0.20), bump(0.20, 0.44)}) {
        Synthetic shape;
        shape.output = output;
        const Record record = harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, state);
        EXPECT_TRUE(record.verified) << record.verify_message;
        ASSERT_EQ(record.outputs.size(), 1u);
        EXPECT_NEAR(record.outputs[0].max_deviation, 0.44, 1e-9);
        EXPECT_EQ(record.outputs[0].role, OutputRole::Holds);
        EXPECT_FALSE(record.outputs[0].crossed);
    }
}

TEST_F(HarnessEvaluate, HoldingOutputPastThresholdIsNotVerifiedInBothOrders)
{
    // 46 % crosses the 45 % rising input threshold, first or second
    const PinState state = nor_state(true);
    for (const auto& output : {bump(0.46, 0.05), bump(0.05, 0.46)}) {
        Synthetic shape;
        shape.output = output;
        const Record record = harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, state);
        EXPECT_FALSE(record.verified);
        EXPECT_TRUE(contains(record.verify_message, "Y crosses the input threshold")) << record.verify_message;
        EXPECT_TRUE(contains(record.verify_message, "holding")) << record.verify_message;
        ASSERT_EQ(record.outputs.size(), 1u);
        EXPECT_NEAR(record.outputs[0].max_deviation, 0.46, 1e-9);
    }
}

TEST_F(HarnessEvaluate, HoldingOutputMustEndWithinTwoPercentOfItsRail)
{
    // Y held low ends at 1.9 % or 2.1 % of vdd
    const PinState state = nor_state(true);
    const auto late = [](double end) {
        return Corners{{0, 0}, {60 * ps, 0}, {100 * ps, 0.3 * vdd}, {200 * ps, end * vdd}, {stop, end * vdd}};
    };
    Synthetic shape;
    shape.output = late(0.019);
    const Record inside = harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, state);
    EXPECT_TRUE(inside.verified) << inside.verify_message;
    EXPECT_NEAR(inside.outputs[0].end_offset, 0.019, 1e-9);

    shape.output = late(0.021);
    const Record outside = harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, state);
    EXPECT_FALSE(outside.verified);
    EXPECT_TRUE(contains(outside.verify_message, "Y ends 2.1 % of vdd from its rail")) << outside.verify_message;
}

TEST_F(HarnessEvaluate, OutputAtWrongRailIsNotVerified)
{
    // a falling A edge must start with Y low; this Y starts high and falls
    Synthetic shape;
    shape.output = falling_output(0);
    const Record record = harness->evaluate(synthetic(Edge::Fall, shape), {}, "A", Edge::Fall, nor_state(false));
    EXPECT_FALSE(record.verified);
    EXPECT_TRUE(contains(record.verify_message, "Y starts at")) << record.verify_message;

    shape.output = rising_output();
    const Record right = harness->evaluate(synthetic(Edge::Fall, shape), {}, "A", Edge::Fall, nor_state(false));
    EXPECT_TRUE(right.verified) << right.verify_message;
}

TEST_F(HarnessEvaluate, PinShortOfItsRailIsAnError)
{
    Synthetic shape;
    shape.output = falling_output(0);

    // 1.5 % short passes, 2.5 % short fails
    shape.pin_final = 0.985;
    EXPECT_NO_THROW(harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, nor_state(false)));

    shape.pin_final = 0.975;
    const std::string message = error_of(
        [&] { harness->evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, nor_state(false)); });
    EXPECT_TRUE(contains(message, "not at its rail")) << message;
    EXPECT_TRUE(contains(message, "tact_nor2 A rise")) << message;

    const std::string falling = error_of(
        [&] { harness->evaluate(synthetic(Edge::Fall, shape), {}, "A", Edge::Fall, nor_state(false)); });
    EXPECT_TRUE(contains(falling, "not at its rail")) << falling;
}

TEST_F(HarnessEvaluate, MissingVectorIsAnError)
{
    Synthetic shape;
    shape.output = falling_output(0);
    const PinState state = nor_state(false);
    for (const std::string name : {"pin_a", "vsense_a#branch", "drive_in_a", "pin_y"}) {
        SCOPED_TRACE(name);
        Transient run = synthetic(Edge::Rise, shape);
        run.vectors.erase(name);
        const std::string message = error_of([&] { harness->evaluate(run, {}, "A", Edge::Rise, state); });
        EXPECT_TRUE(contains(message, "'" + name + "'")) << message;
    }
}

TEST_F(HarnessEvaluate, GarbledVectorIsAnError)
{
    Synthetic shape;
    shape.output = falling_output(0);
    Transient run = synthetic(Edge::Rise, shape);
    run.vectors["vsense_a#branch"][700] = std::nan("");
    const std::string message = error_of([&] { harness->evaluate(run, {}, "A", Edge::Rise, nor_state(false)); });
    EXPECT_TRUE(contains(message, "not finite")) << message;
}


// ---------------------------------------------------------------------------
// Held high output and three-state outputs
// ---------------------------------------------------------------------------
// Moves the vectors of pin A to those of `pin`, and Y to `output`
Transient renamed(Transient run, const std::string& pin, const std::string& output)
{
    auto move = [&](const std::string& from, const std::string& to) {
        auto found = run.vectors.find(from);
        if (found == run.vectors.end() || from == to) return;
        run.vectors[to] = found->second;
        run.vectors.erase(from);
    };
    move("pin_a", node_of(pin));
    move("vsense_a#branch", sense_of(pin) + "#branch");
    move("drive_in_a", "drive_in_" + lower(pin));
    move("pin_y", output);
    return run;
}

TEST(HarnessHeld, HighOutputIsJudgedAtTheFallingInputThreshold)
{
    // B=0 holds Y of a NAND high; Y may dip to 56 % but not to 54 % against the 55 % fall threshold
    const Harness nand = make_harness("tact_nand2");
    const PinState state = state_named("tact_nand2", "A", "B=0");
    ASSERT_EQ(state_class(state, Edge::Rise), StateClass::Holding);
    const auto dip = [](double low) {
        return Corners{{0, vdd}, {60 * ps, vdd}, {100 * ps, low * vdd}, {200 * ps, vdd}, {stop, vdd}};
    };
    Synthetic shape;
    shape.output = dip(0.56);
    const Record inside = nand.evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, state);
    EXPECT_TRUE(inside.verified) << inside.verify_message;
    EXPECT_NEAR(inside.outputs[0].max_deviation, 0.44, 1e-9);

    shape.output = dip(0.54);
    const Record past = nand.evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, state);
    EXPECT_FALSE(past.verified);
    EXPECT_TRUE(contains(past.verify_message, "Y crosses the input threshold of 0.66 V")) << past.verify_message;
}

std::vector<OffCurrent> off_currents(const std::vector<bool>& pin_levels, double current)
{
    std::vector<OffCurrent> out;
    for (bool pin_high : pin_levels)
        for (double rail : {0.0, vdd}) out.push_back({"Z", pin_high, rail, rail > 0 ? current : -current});
    return out;
}

class ThreeState : public ::testing::Test {
protected:
    void SetUp() override { harness = std::make_unique<Harness>(make_harness("tact_ebufn")); }
    std::unique_ptr<Harness> harness;
};

TEST_F(ThreeState, InputWithDriverOnIsSensitizing)
{
    // Z follows A with TE_B low
    const PinState state = state_named("tact_ebufn", "A", "TE_B=0");
    ASSERT_EQ(state_class(state, Edge::Rise), StateClass::Sensitizing);
    Synthetic shape;
    shape.output = rising_output();
    const Record record = harness->evaluate(renamed(synthetic(Edge::Rise, shape), "A", "pin_z"), {}, "A",
                                            Edge::Rise, state);
    EXPECT_TRUE(record.verified) << record.verify_message;
    EXPECT_EQ(record.outputs.at(0).role, OutputRole::Switches);
    EXPECT_TRUE(record.outputs.at(0).crossed);
}

TEST_F(ThreeState, InputWithDriverOffIsVerifiedByTheOffCurrent)
{
    // Z preset low floats while A rises; 1 pA at each rail and A level passes
    const PinState state = state_named("tact_ebufn", "A", "TE_B=1");
    ASSERT_EQ(state_class(state, Edge::Rise), StateClass::DriverOff);
    Synthetic shape;
    shape.output = {{0, 0}, {60 * ps, 0}, {120 * ps, 0.45 * vdd}, {stop, 0.45 * vdd}};
    const Transient run = renamed(synthetic(Edge::Rise, shape), "A", "pin_z");

    const Record off = harness->evaluate(run, off_currents({false, true}, 1e-12), "A", Edge::Rise, state);
    EXPECT_TRUE(off.verified) << off.verify_message;
    EXPECT_EQ(off.outputs.at(0).role, OutputRole::Off);
    EXPECT_DOUBLE_EQ(off.outputs.at(0).off_current, 1e-12);
    EXPECT_EQ(off.state_class, StateClass::DriverOff);

    // a driver left on draws 240 uA at one rail
    auto on = off_currents({false, true}, 1e-12);
    on[3].current = 240e-6;
    const Record left_on = harness->evaluate(run, on, "A", Edge::Rise, state);
    EXPECT_FALSE(left_on.verified);
    EXPECT_TRUE(contains(left_on.verify_message, "so its driver is on")) << left_on.verify_message;

    // just past and just short of the 1 uA limit
    auto limit = off_currents({false, true}, 1e-12);
    limit[0].current = -1.01e-6;
    EXPECT_FALSE(harness->evaluate(run, limit, "A", Edge::Rise, state).verified);
    limit[0].current = -0.99e-6;
    EXPECT_TRUE(harness->evaluate(run, limit, "A", Edge::Rise, state).verified);

    // no operating point at all cannot pass
    const Record unchecked = harness->evaluate(run, {}, "A", Edge::Rise, state);
    EXPECT_FALSE(unchecked.verified);
    EXPECT_TRUE(contains(unchecked.verify_message, "Z has no driver-off check")) << unchecked.verify_message;
}

TEST_F(ThreeState, TurnOffEdgeReportsTheOffsetPastTheRail)
{
    // TE_B rises with A=1: Z leaves vdd driven and floats to 8.8 % above it, then the driver is off
    const PinState state = state_named("tact_ebufn", "TE_B", "A=1");
    ASSERT_EQ(state_class(state, Edge::Rise), StateClass::TurnsOff);
    ASSERT_EQ(state_class(state, Edge::Fall), StateClass::Sensitizing);
    Synthetic shape;
    shape.output = {{0, vdd}, {60 * ps, vdd}, {150 * ps, 1.088 * vdd}, {stop, 1.088 * vdd}};
    const Transient run = renamed(synthetic(Edge::Rise, shape), "TE_B", "pin_z");
    const Record record = harness->evaluate(run, off_currents({true}, 2e-9), "TE_B", Edge::Rise, state);
    EXPECT_TRUE(record.verified) << record.verify_message;
    EXPECT_EQ(record.outputs.at(0).role, OutputRole::TurnsOff);
    EXPECT_NEAR(record.outputs.at(0).end_offset, 0.088, 1e-9);

    // Z low before the edge is not the state under test
    shape.output = {{0, 0}, {stop, 0}};
    const Record wrong = harness->evaluate(renamed(synthetic(Edge::Rise, shape), "TE_B", "pin_z"),
                                           off_currents({true}, 2e-9), "TE_B", Edge::Rise, state);
    EXPECT_FALSE(wrong.verified);
    EXPECT_TRUE(contains(wrong.verify_message, "Z starts at 0 V, not at 1.2 V")) << wrong.verify_message;
}

TEST_F(ThreeState, EnableEdgeMustDriveTheOutputAcross)
{
    // TE_B falls with A=1: Z preset low must rise through 60 %
    const PinState state = state_named("tact_ebufn", "TE_B", "A=1");
    Synthetic shape;
    shape.output = rising_output();
    const Record record = harness->evaluate(renamed(synthetic(Edge::Fall, shape), "TE_B", "pin_z"),
                                            off_currents({true}, 2e-9), "TE_B", Edge::Fall, state);
    EXPECT_TRUE(record.verified) << record.verify_message;
    EXPECT_EQ(record.outputs.at(0).role, OutputRole::Enables);
    EXPECT_TRUE(record.outputs.at(0).crossed);

    shape.output = {{0, 0}, {stop, 0}};
    const Record stuck = harness->evaluate(renamed(synthetic(Edge::Fall, shape), "TE_B", "pin_z"),
                                           off_currents({true}, 2e-9), "TE_B", Edge::Fall, state);
    EXPECT_FALSE(stuck.verified);
    EXPECT_TRUE(contains(stuck.verify_message, "Z does not cross its rise threshold")) << stuck.verify_message;
}

TEST_F(ThreeState, MeasuredOutputNeedsItsDriverOff)
{
    // Z itself measured with A=1 TE_B=1
    const PinState state = state_named("tact_ebufn", "Z", "A=1 TE_B=1");
    Synthetic shape;
    const Transient run = renamed(synthetic(Edge::Fall, shape), "Z", "pin_y");
    const Record off = harness->evaluate(run, off_currents({true}, 5e-10), "Z", Edge::Fall, state);
    EXPECT_TRUE(off.verified) << off.verify_message;
    EXPECT_EQ(off.state_class, StateClass::DriverOff);

    auto on = off_currents({true}, 5e-10);
    on[0].current = -243e-6;
    const Record left_on = harness->evaluate(run, on, "Z", Edge::Fall, state);
    EXPECT_FALSE(left_on.verified);
    EXPECT_TRUE(contains(left_on.verify_message, "Z draws -243 uA held at 0 V")) << left_on.verify_message;
}

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------
testing::AssertionResult has(const std::vector<std::string>& commands, const std::string& command)
{
    if (std::find(commands.begin(), commands.end(), command) != commands.end()) return testing::AssertionSuccess();
    std::string all;
    for (const auto& line : commands) all += "\n  " + line;
    return testing::AssertionFailure() << "'" << command << "' not in:" << all;
}

// ---------------------------------------------------------------------------
// Fine step inside the windows
// ---------------------------------------------------------------------------
// tact_nor2 A ships 2 fF. Rising: the driver's input falls through 25 to 75 %
// of a 50 ps ramp (25 ps), cell_rise 20.880 ps plus rise_transition 30.833 ps,
// so 50 + 2 x 51.713 = 153.4 ps after the edge start, 156 ps in 6 ps pulses,
// ending at 206 ps. Falling: 30 ps input, 17.630 + 25.593 ps, 136.4 ps, 138 ps,
// ending at 188 ps.
TEST(HarnessFine, EndFollowsTheDriverTablesOfEachEdge)
{
    const Harness harness = make_harness("tact_nor2");
    EXPECT_NEAR(harness.fine_end("A", Edge::Rise, nor_state(false)), 206 * ps, 1e-6 * ps);
    EXPECT_NEAR(harness.fine_end("A", Edge::Fall, nor_state(false)), 188 * ps, 1e-6 * ps);
    EXPECT_DOUBLE_EQ(harness.max_step(), 50 * ps);
}

// 23 pulses of 6 ps put a breakpoint every 2 ps from 50 ps to 188 ps
TEST(HarnessFine, BreakpointsEveryTwoPicosecondsFromTheEdgeStart)
{
    const Harness harness = make_harness("tact_nor2");
    const auto commands = harness.commands("A", Edge::Fall, nor_state(false));
    EXPECT_TRUE(has(commands, "alter @vbreak[pulse] = [ 0 0 5e-11 2e-12 2e-12 2e-12 6e-12 23 ]"));

    const auto script = harness.script("A", Edge::Fall, nor_state(false));
    EXPECT_EQ(script.back(), "tran 1e-12 1.5e-09 0 5e-11");
}

TEST(HarnessFine, FineThroughoutHasNoBreakpointsAndTheSmallStep)
{
    const Bench& b = bench();
    HarnessSetup setup;
    setup.kit             = &b.kit;
    setup.corner          = &b.kit.corner(typical);
    setup.shipped         = &b.library;
    setup.cell            = "tact_nor2";
    setup.netlists        = {{b.kit.driver_cell, b.driver},
                             {"tact_nor2", read_subckt(cases_dir + "/tact_nor2.spice", "tact_nor2")}};
    setup.template_path   = template_path;
    setup.fine_throughout = true;
    const Harness harness(setup);
    EXPECT_DOUBLE_EQ(harness.fine_end("A", Edge::Rise, nor_state(false)), 1.5e-9);
    EXPECT_TRUE(has(harness.commands("A", Edge::Rise, nor_state(false)),
                    "alter @vbreak[pulse] = [ 0 0 1 2e-12 2e-12 2e-12 6e-12 1 ]"));
    EXPECT_EQ(harness.script("A", Edge::Rise, nor_state(false)).back(), "tran 1e-12 1.5e-09 0 1e-12");
}

// The rising pin crosses its 80 % slew threshold at 60 ps + 0.8 (end - 60 ps),
// put 1 ps past and 1 ps short of the fine end at 206 ps
TEST(HarnessFine, WindowsPastTheFineEndFail)
{
    const Harness harness = make_harness("tact_nor2");
    Synthetic shape;
    shape.output = falling_output(0);
    shape.end = pin_start + (207 * ps - pin_start) / 0.8;
    const std::string message =
        error_of([&] { harness.evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, nor_state(false)); });
    EXPECT_TRUE(contains(message, "after the fine step ends")) << message;

    shape.end = pin_start + (205 * ps - pin_start) / 0.8;
    const Record record = harness.evaluate(synthetic(Edge::Rise, shape), {}, "A", Edge::Rise, nor_state(false));
    EXPECT_NEAR(record.windows.t_upper, 205 * ps, 1e-3 * ps);
    EXPECT_GT(record.windows.points, 100);
}

// A pin with no capacitance in the shipped library, and a driver without
// transition tables, give the fine step no end
TEST(HarnessFine, MissingCapacitanceOrDriverTableFails)
{
    const Bench& b = bench();
    auto harness_on = [&](const LibertyLibrary& library) {
        HarnessSetup setup;
        setup.kit           = &b.kit;
        setup.corner        = &b.kit.corner(typical);
        setup.shipped       = &library;
        setup.cell          = "tact_nor2";
        setup.netlists      = {{b.kit.driver_cell, b.driver},
                               {"tact_nor2", read_subckt(cases_dir + "/tact_nor2.spice", "tact_nor2")}};
        setup.template_path = template_path;
        return Harness(setup);
    };

    LibertyLibrary no_capacitance = b.library;
    for (auto& pin : no_capacitance.cells.at("tact_nor2").pins) pin.capacitance.reset();
    std::string message = error_of([&] { harness_on(no_capacitance).fine_end("A", Edge::Rise, nor_state(false)); });
    EXPECT_TRUE(contains(message, "no shipped capacitance")) << message;

    LibertyLibrary no_transition = b.library;
    for (auto& pin : no_transition.cells.at(b.kit.driver_cell).pins)
        for (auto& timing : pin.timings) timing.fall_transition.reset();
    const Harness harness = harness_on(no_transition);
    EXPECT_NO_THROW(harness.fine_end("A", Edge::Rise, nor_state(false)));
    message = error_of([&] { harness.fine_end("A", Edge::Fall, nor_state(false)); });
    EXPECT_TRUE(contains(message, "transition table of the fall edge")) << message;
}

TEST(HarnessCommands, RisingPinWithSideLow)
{
    const Harness harness = make_harness("tact_nor2");
    const auto commands = harness.commands("A", Edge::Rise, state_of({{"B", false}}));

    // measured pin driven, hold open, driver input falls over the ramp
    EXPECT_TRUE(has(commands, "alter rdrive_a = 1"));
    EXPECT_TRUE(has(commands, "alter rhold_a = 1e+12"));
    EXPECT_TRUE(has(commands, "alter @vdrive_a[pwl] = [ 0 1.2 5e-11 1.2 1e-10 0 ]"));

    // side held low, its driver open
    EXPECT_TRUE(has(commands, "alter rhold_b = 1"));
    EXPECT_TRUE(has(commands, "alter rdrive_b = 1e+12"));
    EXPECT_TRUE(has(commands, "alter @vhold_b[pwl] = [ 0 0 1 0 ]"));
    EXPECT_TRUE(has(commands, "alter @vdrive_b[pwl] = [ 0 1.2 1 1.2 ]"));

    EXPECT_TRUE(has(commands, "alter rload_y = 1"));
    EXPECT_FALSE(has(commands, "alter rdrive_a = 1e+12"));
    EXPECT_FALSE(has(commands, "alter rhold_a = 1"));
}

TEST(HarnessCommands, FallingPinWithSideHigh)
{
    const Harness harness = make_harness("tact_nor2");
    const auto commands = harness.commands("B", Edge::Fall, state_of({{"A", true}}));

    EXPECT_TRUE(has(commands, "alter rdrive_b = 1"));
    EXPECT_TRUE(has(commands, "alter rhold_b = 1e+12"));
    EXPECT_TRUE(has(commands, "alter @vdrive_b[pwl] = [ 0 0 5e-11 0 1e-10 1.2 ]"));

    EXPECT_TRUE(has(commands, "alter rhold_a = 1"));
    EXPECT_TRUE(has(commands, "alter rdrive_a = 1e+12"));
    EXPECT_TRUE(has(commands, "alter @vhold_a[pwl] = [ 0 1.2 1 1.2 ]"));
    EXPECT_TRUE(has(commands, "alter @vdrive_a[pwl] = [ 0 0 1 0 ]"));
}

TEST(HarnessCommands, MeasuredOutputHasItsLoadOpened)
{
    const Harness harness = make_harness("tact_linear_cap");

    const auto output = harness.commands("Z", Edge::Rise, state_named("tact_linear_cap", "Z", "A=1"));
    EXPECT_TRUE(has(output, "alter rload_z = 1e+12"));
    EXPECT_TRUE(has(output, "alter rdrive_z = 1"));
    EXPECT_TRUE(has(output, "alter rhold_z = 1e+12"));
    EXPECT_TRUE(has(output, "alter rhold_a = 1"));
    EXPECT_TRUE(has(output, "alter @vhold_a[pwl] = [ 0 1.2 1 1.2 ]"));

    // Z left floating on its load while A is measured
    const auto input = harness.commands("A", Edge::Rise, state_named("tact_linear_cap", "A", ""));
    EXPECT_TRUE(has(input, "alter rload_z = 1"));
    EXPECT_TRUE(has(input, "alter rdrive_z = 1e+12"));
    EXPECT_TRUE(has(input, "alter rhold_z = 1e+12"));
}

TEST(HarnessCommands, MissingSideLevelIsAnError)
{
    const Harness nor = make_harness("tact_nor2");
    const std::string message = error_of([&] { nor.commands("A", Edge::Rise, PinState{}); });
    EXPECT_TRUE(contains(message, "no level for B")) << message;

    const Harness linear = make_harness("tact_linear_cap");
    const std::string output = error_of([&] { linear.commands("Z", Edge::Fall, PinState{}); });
    EXPECT_TRUE(contains(output, "no level for A")) << output;
}

TEST(HarnessCommands, ThreeStateOutputIsPresetOnlyWhileItsDriverIsOff)
{
    const Harness harness = make_harness("tact_ebufn");
    const std::string released = "alter @vpreset_z[pwl] = [ 0 1 2.5e-11 1 2.6e-11 0 ]";

    // A falls with the driver off: Z held at A's level before the edge
    const auto off = harness.commands("A", Edge::Fall, state_named("tact_ebufn", "A", "TE_B=1"));
    EXPECT_TRUE(has(off, released));
    EXPECT_TRUE(has(off, "alter @vhold_z[pwl] = [ 0 1.2 1 1.2 ]"));
    EXPECT_TRUE(has(off, "alter rhold_z = 1e+12"));

    // TE_B falls with A=1: Z starts low, so that it must cross
    const auto enable = harness.commands("TE_B", Edge::Fall, state_named("tact_ebufn", "TE_B", "A=1"));
    EXPECT_TRUE(has(enable, released));
    EXPECT_TRUE(has(enable, "alter @vhold_z[pwl] = [ 0 0 1 0 ]"));

    // driver on before the edge, and Z measured itself: no preset
    const auto turn_off = harness.commands("TE_B", Edge::Rise, state_named("tact_ebufn", "TE_B", "A=1"));
    EXPECT_TRUE(has(turn_off, "alter @vpreset_z[pwl] = [ 0 0 1 0 ]"));
    const auto measured = harness.commands("Z", Edge::Rise, state_named("tact_ebufn", "Z", "A=0 TE_B=1"));
    EXPECT_TRUE(has(measured, "alter @vpreset_z[pwl] = [ 0 0 1 0 ]"));
}

TEST(HarnessScript, DriverOffPointsAtEveryPinLevelWithTheDriverOff)
{
    const Harness harness = make_harness("tact_ebufn");
    auto points = [](const std::vector<std::string>& script) {
        std::vector<std::string> out;
        for (const auto& line : script)
            if (line.rfind("* off ", 0) == 0) out.push_back(line.substr(6));
        EXPECT_EQ(std::count(script.begin(), script.end(), "op"), static_cast<long>(out.size()));
        EXPECT_EQ(script.back().rfind("tran ", 0), 0u) << script.back();
        return out;
    };
    using Lines = std::vector<std::string>;

    // A with TE_B=1: off at both A levels, each at both rails
    EXPECT_EQ(points(harness.script("A", Edge::Rise, state_named("tact_ebufn", "A", "TE_B=1"))),
              (Lines{"Z 0 0", "Z 0 1", "Z 1 0", "Z 1 1"}));

    // TE_B rising turns the driver off after the edge, falling turns it on
    const PinState high = state_named("tact_ebufn", "TE_B", "A=1");
    EXPECT_EQ(points(harness.script("TE_B", Edge::Rise, high)), (Lines{"Z 1 0", "Z 1 1"}));
    EXPECT_EQ(points(harness.script("TE_B", Edge::Fall, high)), (Lines{"Z 1 0", "Z 1 1"}));

    // Z measured: held at each rail once; A with the driver on: none
    EXPECT_EQ(points(harness.script("Z", Edge::Fall, state_named("tact_ebufn", "Z", "A=0 TE_B=1"))),
              (Lines{"Z 1 0", "Z 1 1"}));
    EXPECT_TRUE(points(harness.script("A", Edge::Rise, state_named("tact_ebufn", "A", "TE_B=0"))).empty());

    // the point holds Z by its ideal source and opens its driver
    const auto script = harness.script("TE_B", Edge::Rise, high);
    const auto first = std::find(script.begin(), script.end(), "op");
    ASSERT_NE(first, script.end());
    const std::vector<std::string> before(script.begin(), first);
    EXPECT_TRUE(has(before, "alter rhold_z = 1"));
    EXPECT_TRUE(has(before, "alter @vhold_z[pwl] = [ 0 0 1 0 ]"));
    EXPECT_TRUE(has(before, "alter rdrive_z = 1e+12"));
    EXPECT_EQ(before[before.size() - 2], "alter @vpreset_z[pwl] = [ 0 0 1 0 ]");
    EXPECT_TRUE(has(before, "alter @vdrive_te_b[pwl] = [ 0 0 1 0 ]"));
}

TEST(HarnessCommands, UnmeasuredPinIsAnError)
{
    const Harness harness = make_harness("tact_nor2");
    const std::string message = error_of([&] { harness.commands("Y", Edge::Rise, state_of({{"A", false}})); });
    EXPECT_TRUE(contains(message, "not a measured pin")) << message;
}

// ---------------------------------------------------------------------------
// SPICE numbers and deck timing
// ---------------------------------------------------------------------------
// ---------------------------------------------------------------------------
// Flip-flop sequence
// ---------------------------------------------------------------------------
PinState dffr_state(const std::string& pin, Edge edge, const std::string& text)
{
    for (const auto& state : enumerate_states(bench().library.cell("tact_dffr"), pin, edge))
        if (state.text() == text) return state;
    ADD_FAILURE() << "tact_dffr " << pin << " has no state '" << text << "'";
    return {};
}

TEST(HarnessSequence, DataPinWithTheClockLow)
{
    const Harness harness = make_harness("tact_dffr");
    const PinState state = dffr_state("D", Edge::Rise, "CLK=0 RESET_B=1 IQ=0");
    const auto commands = harness.commands("D", Edge::Rise, state);

    // D rises at the sequence edge through its driver
    EXPECT_TRUE(has(commands, "alter @vdrive_d[pwl] = [ 0 1.2 1.6e-09 1.2 1.65e-09 0 1 0 ]"));

    // store pulse, clock low for the edge, then the read edge
    EXPECT_TRUE(has(commands, "alter @vhold_clk[pwl] = [ 0 0 1e-10 0 1.5e-10 1.2 8e-10 1.2 8.5e-10 0 "
                              "3.2e-09 0 3.25e-09 1.2 1 1.2 ]"));
    EXPECT_TRUE(has(commands, "alter @vhold_reset_b[pwl] = [ 0 1.2 1 1.2 ]"));
    EXPECT_TRUE(has(commands, "alter rhold_clk = 1"));
    EXPECT_TRUE(has(commands, "alter rdrive_clk = 1e+12"));

    const auto script = harness.script("D", Edge::Rise, state);
    EXPECT_TRUE(contains(script.back(), "4.2e-09")) << script.back();
    EXPECT_DOUBLE_EQ(harness.edge_start(state), 1.6e-9);
    EXPECT_DOUBLE_EQ(harness.measure_end(state), 2.6e-9);
}

TEST(HarnessSequence, DataPinWithTheClockHighReadsAfterAFall)
{
    const Harness harness = make_harness("tact_dffr");
    const PinState state = dffr_state("D", Edge::Fall, "CLK=1 RESET_B=1 IQ=1");
    const auto commands = harness.commands("D", Edge::Fall, state);
    EXPECT_TRUE(has(commands, "alter @vhold_clk[pwl] = [ 0 0 1e-10 0 1.5e-10 1.2 2.6e-09 1.2 2.65e-09 0 "
                              "3.2e-09 0 3.25e-09 1.2 1 1.2 ]"));
    EXPECT_TRUE(has(commands, "alter @vdrive_d[pwl] = [ 0 0 1.6e-09 0 1.65e-09 1.2 1 1.2 ]"));
}

TEST(HarnessSequence, ClockToggleStoresTheOppositeStateFirst)
{
    const Harness harness = make_harness("tact_dffr");
    const PinState state = dffr_state("CLK", Edge::Rise, "D=1 RESET_B=1 IQ=0");
    const auto commands = harness.commands("CLK", Edge::Rise, state);

    // clock through its driver: store pulse, low, the edge, then low and the read
    EXPECT_TRUE(has(commands, "alter @vdrive_clk[pwl] = [ 0 1.2 1e-10 1.2 1.5e-10 0 8e-10 0 8.5e-10 1.2 "
                              "1.6e-09 1.2 1.65e-09 0 2.6e-09 0 2.65e-09 1.2 3.2e-09 1.2 3.25e-09 0 1 0 ]"));

    // D is low for the store pulse and high from the settle time
    EXPECT_TRUE(has(commands, "alter @vhold_d[pwl] = [ 0 0 1.1e-09 0 1.15e-09 1.2 1 1.2 ]"));
}

// D rises 1610 to 1660 ps into a linear capacitor; Q as given
constexpr double sequence_stop = 4200 * ps;

Transient sequence_run(const std::string& pin, const Corners& pin_wave, const Corners& drive, const Corners& q,
                       double capacitance)
{
    const double start = 1610 * ps, end = 1660 * ps;
    const double current = vdd * capacitance / (end - start);
    const Corners sense = {{0, 0}, {start - step_guard, 0}, {start, current}, {end, current},
                           {end + step_guard, 0}, {sequence_stop, 0}};
    return sampled(sequence_stop, {{"pin_" + lower(pin), pin_wave},
                                   {"vsense_" + lower(pin) + "#branch", sense},
                                   {"drive_in_" + lower(pin), drive},
                                   {"pin_q", q}});
}

const Corners d_rising = {{0, 0}, {1610 * ps, 0}, {1660 * ps, vdd}, {sequence_stop, vdd}};
const Corners d_driver = {{0, vdd}, {1600 * ps, vdd}, {1650 * ps, 0}, {sequence_stop, 0}};
const Corners q_read_high = {{0, 0}, {3300 * ps, 0}, {3350 * ps, vdd}, {sequence_stop, vdd}};

TEST(HarnessSequence, StoredStateAndReadAreVerified)
{
    const Harness harness = make_harness("tact_dffr");
    const PinState state = dffr_state("D", Edge::Rise, "CLK=0 RESET_B=1 IQ=0");
    const Record record = harness.evaluate(sequence_run("D", d_rising, d_driver, q_read_high, 2 * fF), {}, "D",
                                           Edge::Rise, state);
    EXPECT_TRUE(record.verified) << record.verify_message;
    EXPECT_NEAR(record.windows.c_delay, 2 * fF, 0.01 * fF);

    // driver input falls through 55 % at 1622.5 ps, D rises through 60 % at 1640 ps
    EXPECT_NEAR(record.driver_delay, 17.5 * ps, 0.1 * ps);
}

TEST(HarnessSequence, ReadOfTheWrongStateFails)
{
    const Harness harness = make_harness("tact_dffr");
    const PinState state = dffr_state("D", Edge::Rise, "CLK=0 RESET_B=1 IQ=0");
    const Corners q_low = {{0, 0}, {sequence_stop, 0}};
    const Record record = harness.evaluate(sequence_run("D", d_rising, d_driver, q_low, 2 * fF), {}, "D", Edge::Rise,
                                           state);
    EXPECT_FALSE(record.verified);
    EXPECT_TRUE(contains(record.verify_message, "Q reads 0 V after the read clock edge")) << record.verify_message;
}

TEST(HarnessSequence, WrongStoredStateFails)
{
    const Harness harness = make_harness("tact_dffr");
    const PinState state = dffr_state("D", Edge::Rise, "CLK=0 RESET_B=1 IQ=0");
    const Corners q_high = {{0, vdd}, {sequence_stop, vdd}};
    const Record record = harness.evaluate(sequence_run("D", d_rising, d_driver, q_high, 2 * fF), {}, "D",
                                           Edge::Rise, state);
    EXPECT_FALSE(record.verified);
    EXPECT_TRUE(contains(record.verify_message, "Q starts at")) << record.verify_message;
}

TEST(HarnessSequence, ToggleMustCrossBeforeTheRead)
{
    const Harness harness = make_harness("tact_dffr");
    const PinState state = dffr_state("CLK", Edge::Rise, "D=1 RESET_B=1 IQ=0");

    // clock pin after its store pulse, measured edge, then low and the read
    const Corners clock = {{0, 0}, {110 * ps, 0}, {160 * ps, vdd}, {810 * ps, vdd}, {860 * ps, 0}, {1610 * ps, 0},
                           {1660 * ps, vdd}, {2610 * ps, vdd}, {2660 * ps, 0}, {3210 * ps, 0}, {3260 * ps, vdd},
                           {sequence_stop, vdd}};
    const Corners in_time = {{0, 0}, {1700 * ps, 0}, {1800 * ps, vdd}, {sequence_stop, vdd}};
    const Corners just_in_time = {{0, 0}, {2520 * ps, 0}, {2570 * ps, vdd}, {sequence_stop, vdd}};
    const Corners late = {{0, 0}, {2640 * ps, 0}, {2690 * ps, vdd}, {sequence_stop, vdd}};

    const Record toggled = harness.evaluate(sequence_run("CLK", clock, d_driver, in_time, 2 * fF), {}, "CLK",
                                            Edge::Rise, state);
    EXPECT_TRUE(toggled.verified) << toggled.verify_message;
    EXPECT_TRUE(toggled.outputs.at(0).crossed);

    // crossing 55 ps before and 65 ps after tact_read_low
    const Record close = harness.evaluate(sequence_run("CLK", clock, d_driver, just_in_time, 2 * fF), {}, "CLK",
                                          Edge::Rise, state);
    EXPECT_TRUE(close.verified) << close.verify_message;

    const Record missed = harness.evaluate(sequence_run("CLK", clock, d_driver, late, 2 * fF), {}, "CLK",
                                           Edge::Rise, state);
    EXPECT_FALSE(missed.verified);
    EXPECT_TRUE(contains(missed.verify_message, "after the read sequence starts")) << missed.verify_message;
}

// Q comes up high from the operating point, the store pulse pulls it low by
// 210 ps, the measured clock edge bumps it by 30 mV and the read edge at
// 3260 ps by 120 mV. Only the middle bump lies between the clock edge and
// tact_read_low.
TEST(HarnessSequence, HeldOutputBumpIsTakenInsideTheWindow)
{
    const Harness harness = make_harness("tact_dffr");
    const PinState state = dffr_state("CLK", Edge::Rise, "D=0 RESET_B=1 IQ=0");

    const Corners clock = {{0, 0}, {110 * ps, 0}, {160 * ps, vdd}, {810 * ps, vdd}, {860 * ps, 0}, {1610 * ps, 0},
                           {1660 * ps, vdd}, {2610 * ps, vdd}, {2660 * ps, 0}, {3210 * ps, 0}, {3260 * ps, vdd},
                           {sequence_stop, vdd}};
    const Corners q_held = {{0, vdd}, {160 * ps, vdd}, {210 * ps, 0}, {1640 * ps, 0}, {1660 * ps, 0.03},
                            {1760 * ps, 0}, {3240 * ps, 0}, {3260 * ps, 0.12}, {3400 * ps, 0}, {sequence_stop, 0}};
    const Record record = harness.evaluate(sequence_run("CLK", clock, d_driver, q_held, 2 * fF), {}, "CLK",
                                           Edge::Rise, state);
    EXPECT_TRUE(record.verified) << record.verify_message;

    ASSERT_EQ(record.outputs.size(), 1u);
    const OutputCheck& q = record.outputs.at(0);
    EXPECT_EQ(q.pin, "Q");
    EXPECT_EQ(q.role, OutputRole::Holds);
    EXPECT_NEAR(q.max_deviation, 0.025, 0.001);
}

TEST(SpiceNumber, EngineeringSuffixes)
{
    EXPECT_DOUBLE_EQ(parse_spice_number("1.5n"), 1.5e-9);
    EXPECT_DOUBLE_EQ(parse_spice_number("1T"), 1e12);
    EXPECT_DOUBLE_EQ(parse_spice_number("2meg"), 2e6);
    EXPECT_DOUBLE_EQ(parse_spice_number("2MEG"), 2e6);
    EXPECT_DOUBLE_EQ(parse_spice_number("1m"), 1e-3);
    EXPECT_DOUBLE_EQ(parse_spice_number("10"), 10);
    EXPECT_DOUBLE_EQ(parse_spice_number("-3p"), -3e-12);
    EXPECT_DOUBLE_EQ(parse_spice_number("4.7f"), 4.7e-15);
    EXPECT_DOUBLE_EQ(parse_spice_number("1e-12"), 1e-12);
}

TEST(SpiceNumber, GarbageFails)
{
    for (const std::string text : {"garbage", "", "1.5.n", "1 5", "3x", "p3"}) {
        SCOPED_TRACE(text);
        EXPECT_THROW(parse_spice_number(text), std::runtime_error);
    }
}

class HarnessTimingText : public ::testing::Test {
protected:
    void SetUp() override
    {
        text = read_text(template_path);
        ASSERT_FALSE(text.empty()) << template_path;
    }

    // template with one .param line replaced (or removed when `with` is empty)
    std::string replaced(const std::string& key, const std::string& with, int* line_number = nullptr) const
    {
        std::istringstream in(text);
        std::string out, line;
        int number = 0;
        bool found = false;
        while (std::getline(in, line)) {
            ++number;
            if (line.rfind(".param " + key + " ", 0) == 0) {
                found = true;
                if (line_number) *line_number = number;
                if (!with.empty()) out += with + "\n";
                continue;
            }
            out += line + "\n";
        }
        EXPECT_TRUE(found) << key;
        return out;
    }

    std::string text;
};

TEST_F(HarnessTimingText, ShippedTemplateParses)
{
    const HarnessTiming timing = read_harness_timing(text, template_path);
    EXPECT_DOUBLE_EQ(timing.edge_start, 50 * ps);
    EXPECT_DOUBLE_EQ(timing.ramp, 50 * ps);
    EXPECT_DOUBLE_EQ(timing.stop, 1.5e-9);
    EXPECT_DOUBLE_EQ(timing.step, 1 * ps);
    EXPECT_DOUBLE_EQ(timing.max_step, 50 * ps);
    EXPECT_DOUBLE_EQ(timing.fine_spacing, 2 * ps);
    EXPECT_DOUBLE_EQ(timing.fine_margin, 2);
    EXPECT_DOUBLE_EQ(timing.hold_on, 1);
    EXPECT_DOUBLE_EQ(timing.hold_off, 1e12);
    EXPECT_DOUBLE_EQ(timing.release, 25 * ps);
    EXPECT_DOUBLE_EQ(timing.off_current, 1e-6);
}

TEST_F(HarnessTimingText, ReleaseAfterEdgeStartFails)
{
    const std::string message = error_of(
        [&] { read_harness_timing(replaced("tact_release", ".param tact_release = 50p"), "mutated.sp"); });
    EXPECT_TRUE(contains(message, "tact_release")) << message;
    EXPECT_NO_THROW(read_harness_timing(replaced("tact_release", ".param tact_release = 49p"), "mutated.sp"));
}

TEST_F(HarnessTimingText, MissingParamFails)
{
    const std::string message = error_of([&] { read_harness_timing(replaced("tact_ramp", ""), "mutated.sp"); });
    EXPECT_TRUE(contains(message, "mutated.sp")) << message;
    EXPECT_TRUE(contains(message, "tact_ramp")) << message;
}

TEST_F(HarnessTimingText, NonPositiveValueFails)
{
    for (const std::string value : {"0", "-5p"}) {
        SCOPED_TRACE(value);
        const std::string message = error_of(
            [&] { read_harness_timing(replaced("tact_hold_off", ".param tact_hold_off = " + value), "mutated.sp"); });
        EXPECT_TRUE(contains(message, "tact_hold_off")) << message;
        EXPECT_TRUE(contains(message, "positive")) << message;
    }
}

TEST_F(HarnessTimingText, UnreadableParamLineNamesItsLine)
{
    int line = 0;
    const std::string mutated = replaced("tact_ramp", ".param tact_ramp 50p", &line);
    ASSERT_GT(line, 0);
    const std::string message = error_of([&] { read_harness_timing(mutated, "mutated.sp"); });
    EXPECT_TRUE(contains(message, fmt::format("mutated.sp:{}:", line))) << message;

    const std::string suffix = replaced("tact_ramp", ".param tact_ramp = 50q", &line);
    const std::string bad_number = error_of([&] { read_harness_timing(suffix, "mutated.sp"); });
    EXPECT_TRUE(contains(bad_number, fmt::format("mutated.sp:{}:", line))) << bad_number;
}

TEST_F(HarnessTimingText, StopBeforeEdgeEndFails)
{
    // the edge ends at 100 ps
    const std::string message = error_of(
        [&] { read_harness_timing(replaced("tact_stop", ".param tact_stop = 100p"), "mutated.sp"); });
    EXPECT_TRUE(contains(message, "tact_stop")) << message;

    EXPECT_NO_THROW(read_harness_timing(replaced("tact_stop", ".param tact_stop = 101p"), "mutated.sp"));
}

}  // namespace
}  // namespace tact
