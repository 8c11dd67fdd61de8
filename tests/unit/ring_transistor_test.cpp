// ---------------------------------------------------------------------------
// ring_transistor_test.cpp
// Rings and ramp-driven stages against plain batch decks
// ---------------------------------------------------------------------------
#include "ring/transistor.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include <gtest/gtest.h>

#include "engine/harness.h"
#include "liberty/reader.h"
#include "liberty/table.h"

#include "batch_run.h"
#include "child_process.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const std::string cases_dir = std::string(TACT_CASES_DIR) + "/ring";

// number after "key " in a child's report
double reported(const std::string& text, const std::string& key)
{
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(key + " ", 0) == 0) return std::stod(line.substr(key.size() + 1));
    throw std::runtime_error("child reported no " + key + "\n" + text);
}

struct Fixture {
    Scratch scratch{"tact_ring"};
    Kit kit;
    const KitCorner* corner = nullptr;
    RingSetup setup;
};

// sg13g2 at the typical corner with the audit's netlists, filled in place
// because the set-up points into the kit
void sg13g2_typical(Fixture& fixture)
{
    fixture.kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sg13g2");
    fixture.corner = &fixture.kit.corner("typ_1p20V_25C");
    fs::create_directories(fixture.scratch.path() / "run");

    const std::vector<std::string> cells = ring_cells(fixture.kit);
    RingSetup& setup = fixture.setup;
    setup.kit = &fixture.kit;
    setup.corner = fixture.corner;
    setup.thresholds = read_liberty(fixture.corner->liberty, {cells.begin(), cells.end()}).thresholds;
    setup.slew_derate = read_slew_derate(fixture.corner->liberty);
    setup.netlists =
        prepare_netlists(fixture.kit, cells, (fixture.scratch.path() / "netlist").string(), TACT_SOURCE_DIR);
    setup.ring_template = std::string(TACT_SOURCE_DIR) + "/decks/ring.sp";
    setup.stage_template = std::string(TACT_SOURCE_DIR) + "/decks/ring_stage.sp";
    setup.path_template = std::string(TACT_SOURCE_DIR) + "/decks/path.sp";
}

// Header lines of a plain deck, written here rather than taken from the templates
std::string plain_header(const Fixture& fixture, const std::string& title, const std::string& cell,
                         const std::string& reltol = "1e-4")
{
    std::string deck = title + "\n";
    deck += ".options method=gear reltol=" + reltol + " abstol=1e-13 vntol=1e-7 chgtol=1e-17\n";
    deck += fmt::format(".temp {}\n", spice_value(fixture.corner->temperature));
    deck += fmt::format(".lib \"{}\" {}\n", fixture.kit.models, fixture.corner->section);
    deck += fmt::format(".include \"{}\"\n", fixture.setup.netlists.at(cell).path);
    deck += fmt::format("vsupply vdd 0 {}\n", spice_value(fixture.corner->vdd));
    return deck;
}

std::string plain_control(const Fixture& fixture, const std::string& tran, const std::vector<std::string>& measures)
{
    std::string deck = ".control\nset num_threads=1\n";
    for (const auto& library : fixture.kit.osdi) deck += "pre_osdi " + library + "\n";
    deck += tran + "\n";
    for (const auto& line : measures) deck += line + "\n";
    return deck + "quit\n.endc\n.end\n";
}

// ---------------------------------------------------------------------------
// Slew derate
// ---------------------------------------------------------------------------
TEST(RingSlewDerate, ReadFromTheHeader)
{
    EXPECT_DOUBLE_EQ(read_slew_derate(cases_dir + "/derate_half.lib"), 0.5);
    EXPECT_THROW(read_slew_derate(cases_dir + "/derate_missing.lib"), std::runtime_error);
    EXPECT_THROW(read_slew_derate(cases_dir + "/derate_above_one.lib"), std::runtime_error);
    EXPECT_THROW(read_slew_derate(cases_dir + "/no_such_file.lib"), std::runtime_error);
    try {
        read_slew_derate(cases_dir + "/derate_garbled.lib");
        FAIL() << "a garbled slew_derate_from_library was read";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("derate_garbled.lib:3"), std::string::npos) << error.what();
    }
}

// ---------------------------------------------------------------------------
// Evaluation without a simulator
// ---------------------------------------------------------------------------
TEST(RingEvaluation, StillRingFailsWithItsNameAndCorner)
{
    Fixture fixture;
    sg13g2_typical(fixture);
    Transient run;
    for (int k = 0; k < 200; ++k) run.time.push_back(k * 1e-12);
    for (const auto& ring : fixture.kit.rings)
        for (int stage = 0; stage < ring.stages; ++stage)
            run.vectors[fmt::format("ring_{}_{}", ring.name, stage)] = std::vector<double>(200, stage % 2 ? 1.2 : 0);
    try {
        evaluate_rings(fixture.setup, run);
        FAIL() << "a still ring gave a period";
    } catch (const MeasureError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("inv_1"), std::string::npos) << message;
        EXPECT_NE(message.find("typ_1p20V_25C"), std::string::npos) << message;
    }
}

// Trapezoids of 580 ps with 40 ps flanks, each node half a period plus one
// stage delay behind the node before it. The run stops part-way up the 15th
// rising flank of node 0, at 0.4 vdd, so a level below that would count one
// crossing more.
TEST(RingEvaluation, CrossingsCountedAtHalfTheSupply)
{
    Fixture fixture;
    sg13g2_typical(fixture);
    fixture.setup.only_ring = "inv_1";
    const KitRing& ring = fixture.kit.rings.front();
    ASSERT_EQ(ring.name, "inv_1");

    const double vdd = fixture.corner->vdd;
    const double period = 580e-12, flank = 40e-12;
    const double stage_delay = period / (2 * ring.stages);
    auto trapezoid = [&](double t) {
        const double phase = t - period * std::floor(t / period);
        if (phase < flank) return vdd * phase / flank;
        if (phase < period / 2) return vdd;
        if (phase < period / 2 + flank) return vdd * (1 - (phase - period / 2) / flank);
        return 0.0;
    };

    Transient run;
    const int points = static_cast<int>(std::lround((14 * period + 0.4 * flank) / 1e-12));
    for (int k = 0; k <= points; ++k) run.time.push_back(k * 1e-12);
    for (int stage = 0; stage < ring.stages; ++stage) {
        std::vector<double>& values = run.vectors[fmt::format("ring_inv_1_{}", stage)];
        for (double t : run.time) values.push_back(trapezoid(t - stage * (period / 2 + stage_delay)));
    }
    ASSERT_NEAR(run.vectors.at("ring_inv_1_0").back(), 0.4 * vdd, 1e-9);

    const std::vector<RingResult> results = evaluate_rings(fixture.setup, run);
    ASSERT_EQ(results.size(), 1u);
    EXPECT_EQ(results[0].rising_crossings, 14);
    EXPECT_NEAR(results[0].period, period, 1e-15);
    EXPECT_NEAR(results[0].rise.delay, stage_delay, 1e-15);
    EXPECT_NEAR(results[0].fall.delay, stage_delay, 1e-15);

    // A linear flank reaches share s at s flanks, and 20 to 80 % take 0.6 of
    // a flank, so a share lies (s - 0.05) / 0.6 slew-threshold times after 5 %,
    // and s / 0.6 after the edge's start once carried on to the rails
    const auto edge = normalised_edge(results[0].rise.input_shape, results[0].fall.input_shape);
    ASSERT_EQ(edge.size(), edge_shares.size() + 2);
    EXPECT_DOUBLE_EQ(edge.front().second, 0);
    EXPECT_NEAR(edge.front().first, 0, 1e-12);
    EXPECT_DOUBLE_EQ(edge.back().second, 1);
    EXPECT_NEAR(edge.back().first, 1 / 0.6, 1e-6);
    for (size_t k = 0; k < edge_shares.size(); ++k) {
        SCOPED_TRACE(edge_shares[k]);
        EXPECT_NEAR(results[0].rise.input_shape[k], (edge_shares[k] - 0.05) / 0.6, 1e-6);
        EXPECT_NEAR(results[0].fall.input_shape[k], (edge_shares[k] - 0.05) / 0.6, 1e-6);
        EXPECT_NEAR(edge[k + 1].first, edge_shares[k] / 0.6, 1e-6);
    }
}

TEST(RingEvaluation, NormalisedEdgeIsTheMeanOfBothEdges)
{
    std::vector<double> rise, fall;
    for (size_t k = 0; k < edge_shares.size(); ++k) {
        rise.push_back(1.0 * k);
        fall.push_back(3.0 * k);
    }
    // times 2k, carried on by 0.05 / 0.05 of the first segment, 2 before 0
    const auto edge = normalised_edge(rise, fall);
    EXPECT_DOUBLE_EQ(edge[0].second, 0);
    EXPECT_DOUBLE_EQ(edge[4].first, 2.0 + 6.0);
    EXPECT_DOUBLE_EQ(edge[4].second, edge_shares[3]);

    rise.pop_back();
    EXPECT_THROW(normalised_edge(rise, fall), std::runtime_error);
    rise.push_back(rise.back());
    fall.back() = fall[fall.size() - 2];
    EXPECT_THROW(normalised_edge(rise, fall), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Table gap against a plain deck
// ---------------------------------------------------------------------------
// sg13g2_a221oi_1 output rising into 4 fF from a 30 ps falling ramp on A1.
// The plain deck writes the cell's port order (Y A1 A2 B1 B2 C1 VDD VSS)
// and ties by hand, so a tie on the wrong pin would miss it.
// An input edge of (0, 0), (1, 0.2), (2, 0.8), (3, 1) puts the slew thresholds
// one time unit apart, so a 30 ps transition scales each unit to 30 ps
TEST(RingStages, WaveformScaledToTheTransitionOnBothEdges)
{
    Fixture fixture;
    sg13g2_typical(fixture);
    fixture.setup.stage_template = std::string(TACT_SOURCE_DIR) + "/decks/timing.sp";
    fixture.setup.waveform = {{0, 0}, {1, 0.2}, {2, 0.8}, {3, 1}};
    const std::vector<TableCase> cases = {{"inv_1", Edge::Fall, 30e-12, 2e-15}, {"inv_1", Edge::Rise, 30e-12, 2e-15}};
    std::string sources;
    for (const auto& line : stage_deck(fixture.setup, cases, {}))
        if (line.rfind("vtable_", 0) == 0) sources += line + "\n";

    // start 100 ps, then 130, 160 and 190 ps; a falling output has a rising input
    EXPECT_NE(sources.find("vtable_0 table_0_in 0 pwl(0 0 1e-10 0 1.3e-10 0.24 1.6e-10 0.96 1.9e-10 1.2)"), std::string::npos)
        << sources;
    EXPECT_NE(sources.find("vtable_1 table_1_in 0 pwl(0 1.2 1e-10 1.2 1.3e-10 0.96 1.6e-10 0.24 1.9e-10 0)"), std::string::npos)
        << sources;

    fixture.setup.waveform = {{0, 0}, {1, 0.5}, {2, 0.7}};
    EXPECT_THROW(stage_deck(fixture.setup, cases, {}), std::runtime_error);
}

TEST(RingStages, TableGapAgreesWithAPlainDeck)
{
    Fixture fixture;
    sg13g2_typical(fixture);
    const TableCase item{"a221oi_1", Edge::Rise, 30e-12, 4e-15};

    const auto [status, text] = simulate_in_child(
        [&](Session& session) {
            const StageRuns runs = run_stages(session, fixture.setup, {item}, {});
            return fmt::format("delay {:.12g}\ntransition {:.12g}\n", runs.table.at(0).delay,
                               runs.table.at(0).output_transition);
        },
        fixture.scratch.path() / "run");
    ASSERT_EQ(status, 0) << text;
    const double delay = reported(text, "delay");

    // input ramp from the header's thresholds and derate
    const Thresholds& thresholds = fixture.setup.thresholds;
    const double vdd = fixture.corner->vdd;
    const double ramp = item.transition * fixture.setup.slew_derate * 100
                        / (thresholds.slew_upper_fall - thresholds.slew_lower_fall);
    const std::string template_path = fixture.setup.stage_template;
    const auto params = read_deck_params(read_text_file(template_path), template_path);
    const double start = deck_param(params, "tact_stage_start", template_path);
    const double stop = start + ramp + deck_param(params, "tact_stage_settle", template_path);

    std::string deck = plain_header(fixture, "* plain table gap", "sg13g2_a221oi_1");
    deck += fmt::format("vin in 0 pwl(0 {0} {1} {0} {2} 0)\n", spice_value(vdd), spice_value(start),
                        spice_value(start + ramp));
    deck += "xcell out in vdd 0 0 0 vdd 0 sg13g2_a221oi_1\n";
    deck += fmt::format("cload out 0 {}\n", spice_value(item.load));
    const std::string tran =
        fmt::format("tran {} {} 0 {}", spice_value(deck_param(params, "tact_stage_step", template_path)),
                    spice_value(stop), spice_value(deck_param(params, "tact_stage_max_step", template_path)));
    deck += plain_control(
        fixture, tran,
        {fmt::format("meas tran plain_delay trig v(in) val={} fall=1 targ v(out) val={} rise=1",
                     spice_value(thresholds.input_fall / 100 * vdd), spice_value(thresholds.output_rise / 100 * vdd))});
    const double plain = meas_value(run_batch(fixture.scratch.path(), "table", deck), "plain_delay");

    std::printf("a221oi_1 A1 fall to Y rise, 30 ps into 4 fF: %.4f ps plain, %.4f ps TACT\n", plain * 1e12,
                delay * 1e12);
    EXPECT_NEAR(delay / plain, 1, 0.001);
}

// The inv_1 ring runs alone, as in the audit, and the plain deck holds the
// same ring (port order Y A VDD VSS), started from the same alternating
// levels, with the ring deck's options, stopped after its 11th rising crossing.
TEST(RingWayOne, TypicalSg13g2AgreesWithAPlainDeck)
{
    Fixture fixture;
    sg13g2_typical(fixture);
    fixture.setup.only_ring = "inv_1";

    const auto [status, text] = simulate_in_child(
        [&](Session& session) {
            const RingRun run = run_rings(session, fixture.setup);
            std::string report;
            for (const auto& ring : run.rings)
                report += fmt::format("{}_period {:.12g}\n{}_crossings {}\n", ring.ring, ring.period, ring.ring,
                                      ring.rising_crossings);
            return report;
        },
        fixture.scratch.path() / "run");
    ASSERT_EQ(status, 0) << text;
    EXPECT_GE(reported(text, "inv_1_crossings"), ring_last_crossing);
    const double period = reported(text, "inv_1_period");

    const double vdd = fixture.corner->vdd;
    const std::string template_path = fixture.setup.ring_template;
    const auto params = read_deck_params(read_text_file(template_path), template_path);
    std::string deck = plain_header(fixture, "* plain inv_1 ring", "sg13g2_inv_1", "1e-3");
    std::string initial = ".ic";
    for (int k = 0; k < 11; ++k) {
        deck += fmt::format("x{} n{} n{} vdd 0 sg13g2_inv_1\n", k, (k + 1) % 11, k);
        initial += fmt::format(" v(n{})={}", k, k % 2 ? spice_value(vdd) : "0");
    }
    deck += initial + "\n";
    const std::string tran =
        fmt::format("tran {} 8n 0 {}", spice_value(deck_param(params, "tact_ring_step", template_path)),
                    spice_value(deck_param(params, "tact_ring_max_step", template_path)));
    const std::string level = spice_value(vdd / 2);
    deck += plain_control(fixture, tran,
                          {fmt::format("meas tran t_first when v(n0)={} rise=6", level),
                           fmt::format("meas tran t_last when v(n0)={} rise=11", level)});
    const std::string log = run_batch(fixture.scratch.path(), "ring", deck);
    const double plain = (meas_value(log, "t_last") - meas_value(log, "t_first")) / 5;

    std::printf("sg13g2 inv_1 ring at typ_1p20V_25C: %.3f ps plain, %.3f ps TACT\n", plain * 1e12, period * 1e12);
    EXPECT_NEAR(period / plain, 1, 0.001);
}

// ---------------------------------------------------------------------------
// Fanout-of-two path
// ---------------------------------------------------------------------------
// Instance lines of one prefix in a deck
int instances(const std::vector<std::string>& deck, const std::string& prefix)
{
    int count = 0;
    for (const auto& line : deck)
        if (line.rfind(prefix, 0) == 0) ++count;
    return count;
}

TEST(RingPath, DeckHoldsEveryStageAndSideStage)
{
    Fixture fixture;
    sg13g2_typical(fixture);
    const std::vector<std::string> deck = path_deck(fixture.setup);
    for (const std::string variant : {"open", "loaded"}) {
        const std::string prefix = "xpath_" + variant;
        EXPECT_EQ(instances(deck, prefix + "_stage_"), 6) << variant;
        EXPECT_EQ(instances(deck, prefix + "_driver_"), 2) << variant;
        EXPECT_EQ(instances(deck, prefix + "_side_6_2 "), 1) << variant;
        EXPECT_EQ(instances(deck, prefix + "_side_"), variant == "open" ? 7 : 14) << variant;
    }
    EXPECT_EQ(instances(deck, "xpath_loaded_side_3_1_load "), 1);

    // a221oi_1 stages tied as in their ring
    EXPECT_EQ(instances(deck, "xpath_open_stage_2 path_open_2 path_open_1 vdd 0 0 0 vdd 0 sg13g2_a221oi_1"), 1);

    Kit plain = fixture.kit;
    plain.timing.path.clear();
    fixture.setup.kit = &plain;
    EXPECT_THROW(path_deck(fixture.setup), std::runtime_error);
}

// The open variant written here by hand, with the delays and the input
// transition taken by ngspice's own measure
TEST(RingPath, TypicalSg13g2AgreesWithAPlainDeck)
{
    Fixture fixture;
    sg13g2_typical(fixture);
    const auto [status, text] = simulate_in_child(
        [&](Session& session) {
            std::string report;
            for (const PathResult& result : run_path(session, fixture.setup))
                if (result.variant == PathVariant::Open)
                    report += fmt::format("{}_delay {:.12g}\n{}_transition {:.12g}\n", edge_name(result.launch),
                                          result.delay, edge_name(result.launch), result.input_transition);
            return report;
        },
        fixture.scratch.path() / "run");
    ASSERT_EQ(status, 0) << text;

    const double vdd = fixture.corner->vdd;
    const std::string inv = "vdd 0 sg13g2_inv_1";
    const std::string aoi = "vdd 0 0 0 vdd 0 sg13g2_a221oi_1";
    std::string deck = plain_header(fixture, "* plain fanout-of-two path", "sg13g2_inv_1");
    deck += fmt::format(".include \"{}\"\n", fixture.setup.netlists.at("sg13g2_a221oi_1").path);
    deck += fmt::format("vsource s 0 pwl(0 0 100p 0 150p {0} 2.1n {0} 2.15n 0)\n", spice_value(vdd));
    deck += "xd1 d s " + inv + "\nxd2 n0 d " + inv + "\n";
    for (int k = 1; k <= 6; ++k) {
        deck += fmt::format("xs{0} n{0} n{1} {2}\n", k, k - 1, k % 2 ? inv : aoi);
        deck += fmt::format("xside{0} side{0} n{0} {1}\n", k, inv);
    }
    deck += "xside7 side7 n6 " + inv + "\n";
    const std::string half = spice_value(vdd / 2), low = spice_value(0.2 * vdd), high = spice_value(0.8 * vdd);
    deck += plain_control(fixture, "tran 1p 4.1n 0 1p",
                          {fmt::format("meas tran rise_delay trig v(n0) val={0} rise=1 targ v(n6) val={0} rise=1", half),
                           fmt::format("meas tran fall_delay trig v(n0) val={0} fall=1 targ v(n6) val={0} fall=1", half),
                           fmt::format("meas tran rise_slew trig v(n0) val={} rise=1 targ v(n0) val={} rise=1", low, high),
                           fmt::format("meas tran fall_slew trig v(n0) val={} fall=1 targ v(n0) val={} fall=1", high, low)});
    const std::string log = run_batch(fixture.scratch.path(), "path", deck);

    for (const std::string edge : {"rise", "fall"}) {
        const double plain = meas_value(log, edge + "_delay");
        const double tact = reported(text, edge + "_delay");
        std::printf("sg13g2 path %s launch at typ_1p20V_25C: %.3f ps plain, %.3f ps TACT\n", edge.c_str(),
                    plain * 1e12, tact * 1e12);
        EXPECT_NEAR(tact / plain, 1, 0.001) << edge;
        EXPECT_NEAR(reported(text, edge + "_transition") * fixture.setup.slew_derate / meas_value(log, edge + "_slew"),
                    1, 0.001) << edge;
    }
}

}  // namespace
}  // namespace tact
