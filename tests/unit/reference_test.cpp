// ---------------------------------------------------------------------------
// reference_test.cpp
// Reference circuit deck, delay and search on sg13g2
// ---------------------------------------------------------------------------
#include "engine/reference.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <fmt/format.h>
#include <sys/wait.h>

#include <gtest/gtest.h>

#include "expect.h"

#include "audit/search.h"
#include "child_process.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const std::string cases_dir     = std::string(TACT_CASES_DIR) + "/check";
const std::string harness_deck  = std::string(TACT_SOURCE_DIR) + "/decks/harness.sp";
const std::string shipped_deck  = std::string(TACT_SOURCE_DIR) + "/decks/reference.sp";
const std::string kit_path      = std::string(TACT_SOURCE_DIR) + "/kits/sg13g2.toml";
const std::string typical       = "typ_1p20V_25C";

constexpr double fF  = 1e-15;
constexpr double ps  = 1e-12;
constexpr double vdd = 1.2;

// ---------------------------------------------------------------------------
// Shared kit, libraries and driver netlist
// ---------------------------------------------------------------------------
// reference.lib has every threshold at 50 %. harness.lib has thresholds
// that differ by edge, so a swapped edge moves its crossings.
struct Bench {
    Kit kit;
    LibertyLibrary even;
    LibertyLibrary uneven;
    HarnessTiming timing;
    Scratch scratch{"tact_reference"};
    Subckt driver;

    Bench()
    {
        kit = load_kit(kit_path);
        even = read_liberty(cases_dir + "/reference.lib");
        uneven = read_liberty(std::string(TACT_CASES_DIR) + "/harness/harness.lib");
        timing = read_harness_timing(read_text_file(harness_deck), harness_deck);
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

HarnessSetup setup_with(const LibertyLibrary& library)
{
    const Bench& b = bench();
    HarnessSetup setup;
    setup.kit      = &b.kit;
    setup.corner   = &b.kit.corner(typical);
    setup.shipped  = &library;
    setup.netlists = {{b.kit.driver_cell, b.driver}};
    return setup;
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------
TEST(ReferenceDeck, ShippedDeckConnectsTheDriver)
{
    const Reference reference(setup_with(bench().even), shipped_deck, bench().timing);
    const auto& deck = reference.deck();
    ASSERT_FALSE(deck.empty());
    EXPECT_EQ(deck.front(), "* TACT reference sg13g2 sg13g2_inv_1 " + typical);

    // driver subckt order is Y A VDD VSS
    ASSERT_EQ(bench().driver.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
    bool instance = false, models = false, load = false;
    for (const auto& line : deck) {
        EXPECT_FALSE(contains(line, "{")) << "unfilled placeholder: " << line;
        instance = instance || line == "xdriver drive_out drive_in vdd 0 sg13g2_inv_1";
        models = models || (line.rfind("* section mos_tt of ", 0) == 0 && contains(line, "cornerMOSlv.lib"));
        load = load || line == "cref drive_out 0 1f";
    }
    EXPECT_TRUE(instance);
    EXPECT_TRUE(models);
    EXPECT_TRUE(load);
}

TEST(ReferenceDeck, EdgeStartUnlikeHarnessFails)
{
    // 10 fs late
    const std::string path = cases_dir + "/reference_edge_start.sp";
    const std::string message = error_of([&] { Reference(setup_with(bench().even), path, bench().timing); });
    EXPECT_TRUE(contains(message, "differs from the harness")) << message;
    EXPECT_TRUE(contains(message, "reference_edge_start.sp")) << message;
}

TEST(ReferenceDeck, RampUnlikeHarnessFails)
{
    const std::string path = cases_dir + "/reference_ramp.sp";
    const std::string message = error_of([&] { Reference(setup_with(bench().even), path, bench().timing); });
    EXPECT_TRUE(contains(message, "differs from the harness")) << message;
}

TEST(ReferenceDeck, HarnessTimingUnlikeDeckFails)
{
    HarnessTiming timing = bench().timing;
    timing.ramp = 60 * ps;
    const std::string message = error_of([&] { Reference(setup_with(bench().even), shipped_deck, timing); });
    EXPECT_TRUE(contains(message, "differs from the harness")) << message;
}

TEST(ReferenceDeck, MissingRampParameterFails)
{
    const std::string path = cases_dir + "/reference_no_ramp.sp";
    const std::string message = error_of([&] { Reference(setup_with(bench().even), path, bench().timing); });
    EXPECT_TRUE(contains(message, "tact_ramp")) << message;
}

TEST(ReferenceDeck, MissingDeckFails)
{
    EXPECT_ANY_THROW(Reference(setup_with(bench().even), cases_dir + "/no_such_reference.sp", bench().timing));
}

TEST(ReferenceDeck, MissingDriverNetlistFails)
{
    HarnessSetup setup = setup_with(bench().even);
    setup.netlists.clear();
    const std::string message = error_of([&] { Reference(setup, shipped_deck, bench().timing); });
    EXPECT_TRUE(contains(message, "sg13g2_inv_1")) << message;
}

// ---------------------------------------------------------------------------
// Evaluation of synthetic transients
// ---------------------------------------------------------------------------
// Driver input ramps over 50..100 ps and the output over 70..120 ps, on a
// 1 ps grid. With harness.lib the input crosses 55 % (fall) or 45 % (rise)
// at 72.5 ps, and the output crosses 60 % (rise) or 40 % (fall) at 100 ps.
Transient synthetic(Edge pin_edge, double output_final)
{
    const bool rise = pin_edge == Edge::Rise;
    Transient run;
    for (int k = 0; k <= 1500; ++k) {
        const double t = k * ps;
        const double input_share = std::clamp((t - 50 * ps) / (50 * ps), 0.0, 1.0);
        const double output_share = std::clamp((t - 70 * ps) / (50 * ps), 0.0, 1.0);
        run.time.push_back(t);
        run.vectors["drive_in"].push_back(rise ? vdd * (1 - input_share) : vdd * input_share);
        const double output = rise ? output_final * vdd * output_share
                                   : vdd - (vdd - output_final * vdd) * output_share;
        run.vectors["drive_out"].push_back(output);
    }
    return run;
}

TEST(ReferenceEvaluate, DelayMatchesHandValueForBothEdges)
{
    const Reference reference(setup_with(bench().uneven), shipped_deck, bench().timing);
    EXPECT_NEAR(reference.evaluate(synthetic(Edge::Rise, 1.0), Edge::Rise), 27.5 * ps, 1e-3 * ps);
    EXPECT_NEAR(reference.evaluate(synthetic(Edge::Fall, 0.0), Edge::Fall), 27.5 * ps, 1e-3 * ps);

    // 50 % thresholds: the input at 75 ps and the output at 95 ps
    const Reference even(setup_with(bench().even), shipped_deck, bench().timing);
    EXPECT_NEAR(even.evaluate(synthetic(Edge::Rise, 1.0), Edge::Rise), 20 * ps, 1e-3 * ps);
    EXPECT_NEAR(even.evaluate(synthetic(Edge::Fall, 0.0), Edge::Fall), 20 * ps, 1e-3 * ps);
}

TEST(ReferenceEvaluate, OutputShortOfRailFails)
{
    // 1.5 % short passes, 2.5 % short fails
    const Reference reference(setup_with(bench().even), shipped_deck, bench().timing);
    EXPECT_NO_THROW(reference.evaluate(synthetic(Edge::Rise, 0.985), Edge::Rise));
    EXPECT_NO_THROW(reference.evaluate(synthetic(Edge::Fall, 0.015), Edge::Fall));

    const std::string rising = error_of([&] { reference.evaluate(synthetic(Edge::Rise, 0.975), Edge::Rise); });
    EXPECT_TRUE(contains(rising, "not at its rail")) << rising;
    const std::string falling = error_of([&] { reference.evaluate(synthetic(Edge::Fall, 0.025), Edge::Fall); });
    EXPECT_TRUE(contains(falling, "not at its rail")) << falling;
}

TEST(ReferenceEvaluate, WrongSenseOrMissingVectorFails)
{
    const Reference reference(setup_with(bench().even), shipped_deck, bench().timing);
    EXPECT_ANY_THROW(reference.evaluate(synthetic(Edge::Rise, 1.0), Edge::Fall));
    EXPECT_ANY_THROW(reference.evaluate(synthetic(Edge::Fall, 0.0), Edge::Rise));

    for (const std::string name : {"drive_in", "drive_out"}) {
        SCOPED_TRACE(name);
        Transient run = synthetic(Edge::Rise, 1.0);
        run.vectors.erase(name);
        EXPECT_ANY_THROW(reference.evaluate(run, Edge::Rise));
    }
}

// ---------------------------------------------------------------------------
// Simulation
// ---------------------------------------------------------------------------
// Second circuit for the hand check, written here rather than derived from
// the reference deck. It holds two copies of the driver, each on a fixed
// 2 fF capacitor, with the inputs falling and rising over 50..100 ps.
std::vector<std::string> hand_deck(const Bench& b)
{
    const KitCorner& corner = b.kit.corner(typical);
    auto instance = [&](const std::string& name, const std::string& input, const std::string& output) {
        std::string line = name;
        for (const auto& port : b.driver.ports) {
            if (port == "A") line += " " + input;
            else if (port == "Y") line += " " + output;
            else if (port == "VDD") line += " vdd";
            else line += " 0";
        }
        return line + " " + b.kit.driver_cell;
    };
    return {"* hand check of the sg13g2 driver",
            ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-17",
            ".temp 25",
            fmt::format(".lib \"{}\" {}", b.kit.models, corner.section),
            fmt::format(".include \"{}\"", b.driver.path),
            "vsupply vdd 0 1.2",
            "vfall in_fall 0 pwl(0 1.2 50p 1.2 100p 0)",
            "vrise in_rise 0 pwl(0 0 50p 0 100p 1.2)",
            instance("xfall", "in_fall", "out_rise"),
            instance("xrise", "in_rise", "out_fall"),
            "cfall out_rise 0 2f",
            "crise out_fall 0 2f",
            ".save v(in_fall) v(in_rise) v(out_rise) v(out_fall)",
            ".end"};
}

// first crossing of `level` after 50 ps, by linear interpolation
double hand_crossing(const Transient& run, const std::string& node, double level, bool rising)
{
    const auto& value = run.vectors.at(node);
    for (size_t k = 1; k < run.time.size(); ++k) {
        if (run.time[k] <= 50 * ps) continue;
        const double a = value[k - 1], b = value[k];
        if ((rising && a < level && b >= level) || (!rising && a > level && b <= level))
            return run.time[k - 1] + (level - a) / (b - a) * (run.time[k] - run.time[k - 1]);
    }
    return std::nan("");
}

std::string simulate(Session& session)
{
    const Bench& b = bench();
    const Reference reference(setup_with(b.even), shipped_deck, b.timing);
    const Reference uneven(setup_with(b.uneven), shipped_deck, b.timing);
    reference.load(session);

    std::string report;
    auto put = [&](const std::string& key, double value) { report += fmt::format("{} {:.12e}\n", key, value); };

    for (Edge edge : {Edge::Rise, Edge::Fall})
        for (double load : {0.01, 1.0, 2.0, 3.0, 4.0})
            put(fmt::format("delay_{}_{}", edge_name(edge), load), reference.delay(session, edge, load * fF));
    for (Edge edge : {Edge::Rise, Edge::Fall})
        put(fmt::format("uneven_{}_2", edge_name(edge)), uneven.delay(session, edge, 2 * fF));

    // Searches for 3 fF. From 2 fF the first growth step lands on 3 fF
    // itself, so 1.2 fF and 5 fF take the secant path from both sides.
    for (const auto& [edge, start] :
         {std::pair{Edge::Rise, 2.0}, std::pair{Edge::Rise, 1.2}, std::pair{Edge::Fall, 5.0}}) {
        const Edge searched = edge;
        const double target = reference.delay(session, searched, 3 * fF);
        const SearchResult found = search_capacitance(
            [&](double c) { return reference.delay(session, searched, c); }, target, start * fF);
        const std::string key = fmt::format("search_{}_{}", edge_name(edge), start);
        put(key + "_capacitance", found.capacitance);
        put(key + "_runs", found.runs);
    }

    try {
        reference.delay(session, Edge::Rise, 0);
        put("zero_load_error", 0);
    } catch (const std::exception&) {
        put("zero_load_error", 1);
    }

    session.load_circuit(hand_deck(b));
    const Transient run = session.transient(1 * ps, 1.5e-9, 1 * ps);
    put("hand_out_rise_50", hand_crossing(run, "out_rise", 0.50 * vdd, true));
    put("hand_out_fall_50", hand_crossing(run, "out_fall", 0.50 * vdd, false));
    put("hand_out_rise_60", hand_crossing(run, "out_rise", 0.60 * vdd, true));
    put("hand_out_fall_40", hand_crossing(run, "out_fall", 0.40 * vdd, false));
    return report;
}

class ReferenceSimulation : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        const Scratch run_folder("tact_reference_run");
        bench();
        auto [code, text] = simulate_in_child(simulate, run_folder.path());
        status = code;
        report = text;
        values.clear();
        std::istringstream lines(report);
        std::string key;
        double value = 0;
        while (lines >> key >> value) values[key] = value;
    }

    void SetUp() override { ASSERT_EQ(status, 0) << report; }

    static double value(const std::string& key)
    {
        const auto found = values.find(key);
        if (found == values.end()) {
            ADD_FAILURE() << "no " << key << " in\n" << report;
            return std::nan("");
        }
        return found->second;
    }

    static double delay(Edge edge, const std::string& load)
    {
        return value(fmt::format("delay_{}_{}", edge_name(edge), load));
    }

    static inline int status = -1;
    static inline std::string report;
    static inline std::map<std::string, double> values;
};

TEST_F(ReferenceSimulation, DelayRisesWithLoad)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        SCOPED_TRACE(edge_name(edge));
        EXPECT_GT(delay(edge, "0.01"), 0);
        EXPECT_LT(delay(edge, "0.01"), delay(edge, "1"));
        EXPECT_LT(delay(edge, "1"), delay(edge, "2"));
        EXPECT_LT(delay(edge, "2"), delay(edge, "4"));
    }
}

TEST_F(ReferenceSimulation, EdgesDiffer)
{
    // The pull-up PMOS is 1.12 um wide against 0.74 um for the NMOS, which
    // does not make up for the lower hole mobility, so the rising output
    // is slower at equal load and 50 % thresholds.
    const double rise = delay(Edge::Rise, "2");
    const double fall = delay(Edge::Fall, "2");
    EXPECT_GT(std::fabs(rise - fall), 0.01 * std::max(rise, fall)) << rise << " " << fall;
}

TEST_F(ReferenceSimulation, LoadDependenceWithinFactorOfTwo)
{
    const double upper = delay(Edge::Rise, "4") - delay(Edge::Rise, "2");
    const double lower = delay(Edge::Rise, "2") - delay(Edge::Rise, "0.01");
    EXPECT_GT(upper, 0.5 * lower) << upper << " " << lower;
    EXPECT_LT(upper, 2.0 * lower) << upper << " " << lower;
}

TEST_F(ReferenceSimulation, DelayMatchesSecondSimulation)
{
    // Input crossings by hand on the 50..100 ps ramp: 75 ps at 50 % either
    // way, 72.5 ps at 55 % falling and at 45 % rising.
    EXPECT_NEAR(delay(Edge::Rise, "2"), value("hand_out_rise_50") - 75 * ps, 0.1 * ps);
    EXPECT_NEAR(delay(Edge::Fall, "2"), value("hand_out_fall_50") - 75 * ps, 0.1 * ps);
    EXPECT_NEAR(value("uneven_rise_2"), value("hand_out_rise_60") - 72.5 * ps, 0.1 * ps);
    EXPECT_NEAR(value("uneven_fall_2"), value("hand_out_fall_40") - 72.5 * ps, 0.1 * ps);
}

TEST_F(ReferenceSimulation, SearchFindsThreeFemtofarad)
{
    for (const std::string key : {"search_rise_2", "search_rise_1.2", "search_fall_5"}) {
        SCOPED_TRACE(key);
        EXPECT_NEAR(value(key + "_capacitance"), 3 * fF, 0.005 * 3 * fF);
        EXPECT_LE(value(key + "_runs"), 20);
        EXPECT_GE(value(key + "_runs"), 2);
    }
}

TEST_F(ReferenceSimulation, ZeroLoadFails) { EXPECT_EQ(value("zero_load_error"), 1); }

}  // namespace
}  // namespace tact
