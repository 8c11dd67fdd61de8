// ---------------------------------------------------------------------------
// ring_chain_test.cpp
// Opened ring chains in OpenSTA, ways 2 and 3
// ---------------------------------------------------------------------------
#include "ring/chain.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>

#include <fmt/format.h>

#include "engine/kit.h"
#include "expect.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const std::string kits_dir = std::string(TACT_SOURCE_DIR) + "/kits";
const std::string typical = "typ_1p20V_25C";

std::string case_path(const std::string& name) { return std::string(TACT_CASES_DIR) + "/ring/" + name; }

std::string read_file(const fs::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// One attribute of one pin, read straight from the Liberty text
double pin_attribute(const std::string& path, const std::string& cell, const std::string& pin,
                     const std::string& attribute, int position = 0)
{
    const std::string text = read_file(path);
    const std::regex cell_pattern("cell \\(\"?" + cell + "\"?\\)");
    std::smatch match;
    if (!std::regex_search(text, match, cell_pattern)) throw std::runtime_error(path + ": no cell " + cell);
    const std::string rest = match.suffix();
    const std::regex pin_pattern("pin \\(\"?" + pin + "\"?\\) \\{([^}]*)\\}");
    if (!std::regex_search(rest, match, pin_pattern)) throw std::runtime_error(path + ": no pin " + pin);
    const std::string body = match[1];
    const std::regex value_pattern("\\b" + attribute + " (?:: |\\()([0-9.eE+-]+)(?:, ([0-9.eE+-]+))?");
    if (!std::regex_search(body, match, value_pattern))
        throw std::runtime_error(path + ": pin " + pin + " has no " + attribute);
    return std::stod(match[1 + position]);
}

// Arrival and slew per pin and edge from a hand-written OpenSTA run, in ps
struct HandFigures {
    std::map<std::string, double> arrival, slew;   // key "PIN EDGE"
};

HandFigures hand_inverter_chain(const fs::path& folder, const std::string& liberty, int stages,
                                double rise_transition_ps, double fall_transition_ps)
{
    std::string verilog = "module hand (a, z);\n  input a;\n  output z;\n";
    for (int k = 1; k < stages; ++k) verilog += fmt::format("  wire w{};\n", k);
    for (int k = 1; k <= stages; ++k) {
        const std::string in = k == 1 ? "a" : fmt::format("w{}", k - 1);
        const std::string out = k == stages ? "z" : fmt::format("w{}", k);
        verilog += fmt::format("  sg13g2_inv_1 i{} (.A({}), .Y({}));\n", k, in, out);
    }
    verilog += "  sg13g2_inv_1 tail (.A(z), .Y());\nendmodule\n";
    std::ofstream(folder / "hand.v") << verilog;

    std::string tcl;
    tcl += "read_liberty {" + liberty + "}\n";
    tcl += "read_verilog {" + (folder / "hand.v").string() + "}\n";
    tcl += "link_design hand\n";
    tcl += "set_input_delay 0 [get_ports a]\n";
    tcl += fmt::format("set_input_transition -rise {:.9f} [get_ports a]\n", rise_transition_ps * 1e-3);
    tcl += fmt::format("set_input_transition -fall {:.9f} [get_ports a]\n", fall_transition_ps * 1e-3);
    tcl += "report_checks -unconstrained > /dev/null\n";
    tcl += fmt::format("for {{set k 1}} {{$k <= {}}} {{incr k}} {{\n", stages);
    tcl += "  set vertex [lindex [sta::Pin_vertices [get_pins i$k/Y]] 0]\n";
    tcl += "  foreach edge {rise fall} {\n";
    tcl += "    set path [sta::vertex_worst_arrival_path_rf $vertex $edge max]\n";
    tcl += "    puts \"hand i$k $edge [$path arrival] [$vertex slew $edge max]\"\n";
    tcl += "  }\n}\n";
    std::ofstream(folder / "hand.tcl") << tcl;

    const fs::path log = folder / "hand.log";
    const std::string command = "sta -no_init -no_splash -exit '" + (folder / "hand.tcl").string() + "' > '" +
                                log.string() + "' 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error("hand-written sta run failed:\n" + read_file(log));

    HandFigures figures;
    std::istringstream lines(read_file(log));
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string tag, instance, edge;
        double arrival = 0, slew = 0;
        if (!(words >> tag >> instance >> edge >> arrival >> slew) || tag != "hand") continue;
        figures.arrival[instance + " " + edge] = arrival * 1e12;
        figures.slew[instance + " " + edge] = slew * 1e12;
    }
    return figures;
}

const ChainResult& ring_of(const std::vector<ChainResult>& results, const std::string& name)
{
    for (const ChainResult& result : results)
        if (result.ring == name) return result;
    throw std::runtime_error("no ring " + name);
}

// A kit with one 3-stage inverter ring, for the output parser
Kit small_kit()
{
    Kit kit;
    kit.name = "small";
    kit.source_file = "small.toml";
    KitRing ring;
    ring.name = "inv_1";
    ring.cell = "sg13g2_inv_1";
    ring.input = "A";
    ring.output = "Y";
    ring.stages = 3;
    kit.rings.push_back(ring);
    return kit;
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------
TEST(RingChainNetlist, ChainsLoadAndTies)
{
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::string text = chain_netlist(kit);

    EXPECT_TRUE(contains(text, "sg13g2_inv_1 inv_1_s1 (.A(inv_1_in), .Y(inv_1_n1));"));
    EXPECT_TRUE(contains(text, "sg13g2_inv_1 inv_1_s11 (.A(inv_1_n10), .Y(inv_1_out));"));
    EXPECT_TRUE(contains(text, "sg13g2_inv_1 inv_1_load (.A(inv_1_out), .Y());"));
    EXPECT_FALSE(contains(text, "inv_1_s12"));
    EXPECT_TRUE(contains(text, "sg13g2_a221oi_1 a221oi_1_s7 (.A1(a221oi_1_n6), .A2(tie_one), .B1(tie_zero), "
                               ".B2(tie_zero), .C1(tie_zero), .Y(a221oi_1_out));"));
    EXPECT_TRUE(contains(text, "input inv_1_in, a221oi_1_in, tie_one, tie_zero;"));
}

TEST(RingChainNetlist, EvenStageCountFails)
{
    Kit kit = small_kit();
    kit.rings[0].stages = 4;
    EXPECT_TRUE(contains(error_of([&] { chain_netlist(kit); }), "odd number of stages"));
}

// ---------------------------------------------------------------------------
// Liberty capacitance ranges
// ---------------------------------------------------------------------------
TEST(RingChainLiberty, ReadsCapacitanceRanges)
{
    const LibertyLibrary library = read_liberty(case_path("range.lib"));
    const LibertyPin* a = library.cell("c1").pin("A");
    ASSERT_TRUE(a->rise_capacitance_range && a->fall_capacitance_range);
    EXPECT_DOUBLE_EQ(a->rise_capacitance_range->first, 0.0017);
    EXPECT_DOUBLE_EQ(a->rise_capacitance_range->second, 0.0025);
    EXPECT_DOUBLE_EQ(a->fall_capacitance_range->first, 0.0016);
    EXPECT_DOUBLE_EQ(a->fall_capacitance_range->second, 0.0024);
    EXPECT_FALSE(library.cell("c1").pin("B")->rise_capacitance_range);

    // The greater end of a range, else the edge value, else the pin value
    const LibertyPin* b = library.cell("c1").pin("B");
    EXPECT_NEAR(sta_max_capacitance_ff(library, *a, Edge::Rise), 2.5, 1e-9);
    EXPECT_NEAR(sta_max_capacitance_ff(library, *a, Edge::Fall), 2.4, 1e-9);
    EXPECT_NEAR(sta_max_capacitance_ff(library, *b, Edge::Rise), 3.1, 1e-9);
    EXPECT_NEAR(sta_max_capacitance_ff(library, *b, Edge::Fall), 3.0, 1e-9);
}

TEST(RingChainLiberty, RangeWithOneNumberFails)
{
    const std::string message = error_of([] { read_liberty(case_path("bad_range.lib")); });
    EXPECT_TRUE(contains(message, "bad_range.lib:20")) << message;
}

// ---------------------------------------------------------------------------
// Output parser
// ---------------------------------------------------------------------------
TEST(RingChainOutput, ParsesEveryFigure)
{
    const std::string text = read_file(case_path("three_stage_output.txt"));
    const std::vector<ChainResult> results = parse_chain_output(text, "three_stage_output.txt", small_kit(), "c", 2);
    ASSERT_EQ(results.size(), 1u);
    const ChainResult& ring = results[0];
    EXPECT_DOUBLE_EQ(ring.period_ps, 68.0);
    EXPECT_EQ(ring.iterations, 3);
    EXPECT_DOUBLE_EQ(ring.rise.arrival_ps, 33.0);
    EXPECT_DOUBLE_EQ(ring.fall.input_transition_ps, 18.0);
    EXPECT_DOUBLE_EQ(ring.stage(2, Edge::Rise).load_ff, 3.1);
    EXPECT_DOUBLE_EQ(ring.stage(2, Edge::Fall).input_transition_ps, 21.0);
    EXPECT_DOUBLE_EQ(ring.stage(3, Edge::Rise).delay_ps, 12.0);
}

TEST(RingChainOutput, BrokenOutputFails)
{
    const std::string good = read_file(case_path("three_stage_output.txt"));
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    struct Case {
        std::string text, message;
    };
    const std::vector<Case> cases = {
        {replaced("12.000000 18.000000 21.000000 3.100000 22.000000", "12.0x 18.0 21.0 3.1 22.0"),
         "three_stage_output.txt:4: '12.0x' is not a number"},
        {replaced("tact_ring launch inv_1 rise 33.000000 21.000000\n", "tact_ring launch inv_1 rise 33.0\n"),
         "three_stage_output.txt:6: garbled line"},
        {replaced("tact_ring stage inv_1 fall 3 fall rise 12.000000 18.000000 21.000000 3.100000 35.000000\n", ""),
         "fall launch has 2 of 3 stages"},
        {replaced("tact_ring ring inv_1 68.000000 3\n", ""), "no period for ring inv_1"},
        {replaced("tact_ring done\n", ""), "before 'tact_ring done'"},
        {replaced("tact_ring arc inv_1 -", "tact_ring arcs inv_1 -"), "unknown result 'arcs'"},
        {replaced("tact_ring ring inv_1 68.000000", "tact_ring ring inv_1 67.000000"), "not the sum"},
        {replaced("tact_ring arc inv_1 -", "tact_ring arc nor2_1 -"), "'nor2_1' is not a ring"},
        {"", "before 'tact_ring done'"},
    };
    for (const Case& entry : cases) {
        const std::string message =
            error_of([&] { parse_chain_output(entry.text, "three_stage_output.txt", small_kit(), "c", 2); });
        EXPECT_TRUE(contains(message, entry.message)) << message;
    }
}

// ---------------------------------------------------------------------------
// Runner failures
// ---------------------------------------------------------------------------
TEST(RingChainRun, StaMissingFromPathFails)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::string saved = std::getenv("PATH") ? std::getenv("PATH") : "";
    fs::create_directories(scratch.path() / "empty");
    ::setenv("PATH", (scratch.path() / "empty").c_str(), 1);
    const std::string message = error_of([&] { run_chains_shipped(kit, typical, scratch.path() / "way2"); });
    ::setenv("PATH", saved.c_str(), 1);
    EXPECT_TRUE(contains(message, "sta not found on PATH")) << message;
}

TEST(RingChainRun, ScriptErrorFails)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    ChainOptions options;
    options.script = case_path("fails.tcl");
    const std::string message = error_of([&] { run_chains_shipped(kit, typical, scratch.path(), options); });
    EXPECT_TRUE(contains(message, "way2.log:1: sta exited with status 1")) << message;
    EXPECT_TRUE(contains(message, "made-up failure")) << message;
}

TEST(RingChainRun, GarbledResultFails)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    ChainOptions options;
    options.script = case_path("garbled.tcl");
    const std::string message = error_of([&] { run_chains_shipped(kit, typical, scratch.path(), options); });
    EXPECT_TRUE(contains(message, "way2.log:2: '25.9x' is not a number")) << message;
}

TEST(RingChainRun, MissingLoadScriptFails)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::string message = error_of([&] { run_chains_tact(kit, typical, scratch.path()); });
    EXPECT_TRUE(contains(message, "loads_rise.tcl: load script not found")) << message;
}

// The first pass starts from a step, so one pass never converges and two do
TEST(RingChainRun, IterationLimit)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    ChainOptions options;
    options.iterations = 1;
    const std::string message = error_of([&] { run_chains_shipped(kit, typical, scratch.path(), options); });
    EXPECT_TRUE(contains(message, "ring inv_1 at typ_1p20V_25C: input transition did not converge in 1 iterations"))
        << message;

    options.iterations = 2;
    const std::vector<ChainResult> results = run_chains_shipped(kit, typical, scratch.path(), options);
    EXPECT_EQ(ring_of(results, "inv_1").iterations, 2);
}

// ---------------------------------------------------------------------------
// Way 2
// ---------------------------------------------------------------------------
TEST(RingChainWay2, MatchesHandWrittenRun)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::vector<ChainResult> results = run_chains_shipped(kit, typical, scratch.path() / "way2");
    const ChainResult& ring = ring_of(results, "inv_1");
    ASSERT_EQ(ring.rise.stages.size(), 11u);

    // Converged: the edge leaving the last stage re-enters the first within 1 %
    for (Edge launch : {Edge::Rise, Edge::Fall}) {
        const ChainStage& last = ring.launch(launch).stages.back();
        const double entering = ring.launch(last.output_edge).input_transition_ps;
        EXPECT_LT(std::abs(last.output_transition_ps - entering), 0.01 * entering);
    }

    const HandFigures hand = hand_inverter_chain(scratch.path(), kit.corner(typical).liberty, 11,
                                                 ring.rise.input_transition_ps, ring.fall.input_transition_ps);
    ASSERT_EQ(hand.arrival.size(), 22u);
    for (Edge launch : {Edge::Rise, Edge::Fall}) {
        for (const ChainStage& stage : ring.launch(launch).stages) {
            const std::string key = fmt::format("i{} {}", stage.index, edge_name(stage.output_edge));
            EXPECT_NEAR(stage.arrival_ps, hand.arrival.at(key), 1e-3) << key;
            EXPECT_NEAR(stage.output_transition_ps, hand.slew.at(key), 1e-3) << key;
        }
    }
    EXPECT_NEAR(ring.period_ps, hand.arrival.at("i11 fall") + hand.arrival.at("i11 rise"), 2e-3);
}

// sg13g2 a221oi_1 has one A1 arc per side state
TEST(RingChainWay2, SelectsSideStateArc)
{
    const Scratch scratch("tact_ring_chain");
    const Kit sg13g2 = load_kit_by_name(kits_dir, "sg13g2");
    const std::vector<ChainResult> results = run_chains_shipped(sg13g2, typical, scratch.path() / "sg13g2");
    EXPECT_EQ(ring_of(results, "a221oi_1").arc_condition, "((A2*!B1)*!B2)*!C1");
    EXPECT_EQ(ring_of(results, "inv_1").arc_condition, "");

    const Kit sky130 = load_kit_by_name(kits_dir, "sky130hd");
    const std::vector<ChainResult> sky = run_chains_shipped(sky130, "tt_025C_1v80", scratch.path() / "sky130");
    EXPECT_EQ(ring_of(sky, "a221oi_1").arc_condition, "");
    EXPECT_EQ(ring_of(sky, "a221oi_1").rise.stages.size(), 7u);
}

// ---------------------------------------------------------------------------
// Way 3 loads
// ---------------------------------------------------------------------------
// sg13g2_inv_1 A ships capacitance ranges. Without set_load a max analysis
// takes the greater end of the edge's range; with the generated set_load the
// net carries TACT's capacitance of the edge.
TEST(RingChainWay3, LoadOfOneNetBothEdges)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::string shipped = kit.corner(typical).liberty;
    const std::string tact = std::string(TACT_SOURCE_DIR) + "/liberty/tact_sg13g2_typ_1p20V_25C.lib";
    const double tolerance_ff = 1e-4;

    // Hand calculation from the files, pF to fF
    std::map<Edge, double> shipped_end, shipped_other_end, shipped_value, tact_value;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const std::string name = edge_name(edge);
        shipped_other_end[edge] = 1e3 * pin_attribute(shipped, "sg13g2_inv_1", "A", name + "_capacitance_range", 0);
        shipped_end[edge] = 1e3 * pin_attribute(shipped, "sg13g2_inv_1", "A", name + "_capacitance_range", 1);
        shipped_value[edge] = 1e3 * pin_attribute(shipped, "sg13g2_inv_1", "A", name + "_capacitance");
        tact_value[edge] = 1e3 * pin_attribute(tact, "sg13g2_inv_1", "A", name + "_capacitance");
        ASSERT_GT(std::abs(shipped_end[edge] - shipped_other_end[edge]), 10 * tolerance_ff);
        ASSERT_GT(std::abs(shipped_end[edge] - shipped_value[edge]), 10 * tolerance_ff);
        ASSERT_GT(std::abs(shipped_end[edge] - tact_value[edge]), 10 * tolerance_ff);
    }

    // Net inv_1_n1 falls in the rising launch and rises in the falling one
    const std::vector<ChainNetLoad> loads = chain_net_loads(kit, read_liberty(shipped), read_liberty(tact));
    int checked = 0;
    for (const ChainNetLoad& load : loads) {
        if (load.net != "inv_1_n1") continue;
        ++checked;
        EXPECT_EQ(load.edge, load.launch == Edge::Rise ? Edge::Fall : Edge::Rise);
        EXPECT_NEAR(load.shipped_ff, shipped_end[load.edge], tolerance_ff);
        EXPECT_NEAR(load.tact_ff, tact_value[load.edge], tolerance_ff);
        EXPECT_NEAR(load.value_ff, tact_value[load.edge], tolerance_ff);

        // The mean correction of earlier OpenSTA releases would give another value
        const double mean = (shipped_end[Edge::Rise] + shipped_end[Edge::Fall]) / 2;
        EXPECT_GT(std::abs(tact_value[load.edge] + mean - shipped_end[load.edge] - load.value_ff), 10 * tolerance_ff);
    }
    EXPECT_EQ(checked, 2);

    // Through OpenSTA, shipped and with the scripts
    const std::vector<ChainResult> way2 = run_chains_shipped(kit, typical, scratch.path());
    write_load_scripts(kit, kit.corner(typical), read_liberty(shipped), read_liberty(tact), tact, scratch.path(),
                       "ring_chain_test");
    const std::vector<ChainResult> way3 = run_chains_tact(kit, typical, scratch.path());
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        EXPECT_NEAR(ring_of(way2, "inv_1").stage(1, edge).load_ff, shipped_end[edge], tolerance_ff);
        EXPECT_NEAR(ring_of(way3, "inv_1").stage(1, edge).load_ff, tact_value[edge], tolerance_ff);
        EXPECT_NEAR(ring_of(way3, "inv_1").stage(11, edge).load_ff, tact_value[edge], tolerance_ff);
    }

    const std::string script = read_file(scratch.path() / "loads_rise.tcl");
    EXPECT_EQ(script.rfind("# Generated by: ring_chain_test\n", 0), 0u);
    EXPECT_TRUE(contains(script, fmt::format("set_load -subtract_pin_load {:.6f} [get_nets inv_1_n1]",
                                             tact_value[Edge::Fall])));
    EXPECT_TRUE(contains(script, "[get_nets a221oi_1_out]"));
}

// The timing library's ring pins carry a range beside the written value, and
// a max analysis takes its greater end, so way 3 loads the net with it
TEST(RingChainWay3, TakesTheGreaterEndOfTactsRange)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::string shipped = kit.corner(typical).liberty;
    const std::string tact = std::string(TACT_SOURCE_DIR) + "/liberty/tact_sg13g2_typ_1p20V_25C_timing.lib";
    const double tolerance_ff = 1e-4;

    // Hand calculation from the file, pF to fF
    std::map<Edge, double> tact_end, tact_value;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const std::string name = edge_name(edge);
        tact_end[edge] = 1e3 * pin_attribute(tact, "sg13g2_inv_1", "A", name + "_capacitance_range", 1);
        tact_value[edge] = 1e3 * pin_attribute(tact, "sg13g2_inv_1", "A", name + "_capacitance");
        ASSERT_GT(tact_end[edge] - tact_value[edge], 10 * tolerance_ff);
    }
    ASSERT_GT(std::abs(tact_end[Edge::Rise] - tact_end[Edge::Fall]), 10 * tolerance_ff);

    int checked = 0;
    for (const ChainNetLoad& load : chain_net_loads(kit, read_liberty(shipped), read_liberty(tact))) {
        if (load.net != "inv_1_n1") continue;
        ++checked;
        EXPECT_NEAR(load.tact_ff, tact_end[load.edge], tolerance_ff);
        EXPECT_NEAR(load.value_ff, tact_end[load.edge], tolerance_ff);
    }
    EXPECT_EQ(checked, 2);

    // Through OpenSTA
    write_load_scripts(kit, kit.corner(typical), read_liberty(shipped), read_liberty(tact), tact, scratch.path(),
                       "ring_chain_test");
    const std::vector<ChainResult> way3 = run_chains_tact(kit, typical, scratch.path());
    for (Edge edge : {Edge::Rise, Edge::Fall})
        EXPECT_NEAR(ring_of(way3, "inv_1").stage(5, edge).load_ff, tact_end[edge], tolerance_ff);
}

// The input transition of the third way is the edge that re-enters the first
// stage, which the other launch produces
TEST(RingChainWay3, ConvergesAcrossPasses)
{
    const Scratch scratch("tact_ring_chain");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::string tact = std::string(TACT_SOURCE_DIR) + "/liberty/tact_sg13g2_typ_1p20V_25C.lib";
    write_load_scripts(kit, kit.corner(typical), read_liberty(kit.corner(typical).liberty), read_liberty(tact), tact,
                       scratch.path(), "ring_chain_test");
    const std::vector<ChainResult> results = run_chains_tact(kit, typical, scratch.path());
    for (const ChainResult& ring : results) {
        for (Edge launch : {Edge::Rise, Edge::Fall}) {
            const ChainStage& last = ring.launch(launch).stages.back();
            const double entering = ring.launch(last.output_edge).input_transition_ps;
            EXPECT_LT(std::abs(last.output_transition_ps - entering), 0.01 * entering) << ring.ring;
            EXPECT_DOUBLE_EQ(ring.launch(launch).stages.front().input_transition_ps,
                             ring.launch(launch).input_transition_ps);
        }
    }
}

// ---------------------------------------------------------------------------
// Fanout-of-two path
// ---------------------------------------------------------------------------
TEST(RingPathNetlist, StagesSideStagesAndTies)
{
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::string netlist = path_netlist(kit);
    EXPECT_TRUE(contains(netlist, "module paths (path_open_in, path_loaded_in, tie_one, tie_zero, path_open_out, "
                                  "path_loaded_out);"));
    EXPECT_TRUE(contains(netlist, "sg13g2_inv_1 path_open_s1 (.A(path_open_in), .Y(path_open_n1));"));
    EXPECT_TRUE(contains(netlist, "sg13g2_a221oi_1 path_open_s2 (.A1(path_open_n1), .A2(tie_one), .B1(tie_zero), "
                                  ".B2(tie_zero), .C1(tie_zero), .Y(path_open_n2));"));
    EXPECT_TRUE(contains(netlist, "sg13g2_a221oi_1 path_open_s6 (.A1(path_open_n5), .A2(tie_one), .B1(tie_zero), "
                                  ".B2(tie_zero), .C1(tie_zero), .Y(path_open_out));"));
    EXPECT_TRUE(contains(netlist, "sg13g2_inv_1 path_open_side_6_2 (.A(path_open_out), .Y());"));
    EXPECT_TRUE(contains(netlist, "sg13g2_inv_1 path_loaded_side_3_1 (.A(path_loaded_n3), .Y(path_loaded_side_3_1_net));"));
    EXPECT_TRUE(contains(netlist, "sg13g2_inv_1 path_loaded_side_3_1_load (.A(path_loaded_side_3_1_net), .Y());"));
    EXPECT_FALSE(contains(netlist, "path_open_side_5_2"));

    Kit plain = kit;
    plain.timing.path.clear();
    EXPECT_THROW(path_netlist(plain), RingChainError);
}

TEST(RingPathOutput, ParsesEveryArrivalAndRefusesBrokenOutput)
{
    const std::string good = "tact_path arrival open rise 501.900000\n"
                             "tact_path arrival open fall 372.000000\n"
                             "tact_path arrival loaded rise 502.100000\n"
                             "tact_path arrival loaded fall 371.500000\n"
                             "tact_path done\n";
    const std::vector<PathArrival> arrivals = parse_path_output(good, "path.log");
    ASSERT_EQ(arrivals.size(), 4u);
    EXPECT_EQ(arrivals[1].variant, PathVariant::Open);
    EXPECT_EQ(arrivals[1].launch, Edge::Fall);
    EXPECT_DOUBLE_EQ(arrivals[1].arrival_ps, 372.0);
    EXPECT_EQ(arrivals[2].variant, PathVariant::Loaded);
    EXPECT_DOUBLE_EQ(arrivals[2].arrival_ps, 502.1);

    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    struct Case {
        std::string text, message;
    };
    const std::vector<Case> cases = {
        {replaced("372.000000", "372.0x"), "path.log:2: '372.0x' is not a number"},
        {replaced("tact_path arrival loaded fall 371.500000\n", ""), "no fall launch of the loaded variant"},
        {replaced("loaded fall", "loaded rise"), "path.log:4: second rise launch of the loaded variant"},
        {replaced("open fall 372.000000", "open fall 372.000000 9"), "path.log:2: garbled line"},
        {replaced("open rise", "opened rise"), "path.log:1: 'opened' is not a path variant"},
        {replaced("open fall 372.000000", "open fall -3.000000"), "path.log:2: arrival -3.000000 is not positive"},
        {replaced("tact_path done\n", ""), "path.log:5: output ends before 'tact_path done'"},
        {"Warning: paths.v line 3, module sg13g2_inv_2 not found.\n" + good, "path.log:1: OpenSTA: Warning"},
        {"", "before 'tact_path done'"},
    };
    for (const Case& entry : cases) {
        const std::string message = error_of([&] { parse_path_output(entry.text, "path.log"); });
        EXPECT_TRUE(contains(message, entry.message)) << message;
    }
}

// The open variant written here by hand, and its output's worst arrival read
// from the timing graph in place of the path report
TEST(RingPathTiming, MatchesHandWrittenRun)
{
    const Scratch scratch("tact_ring_path");
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const std::string timing = std::string(TACT_SOURCE_DIR) + "/liberty/tact_sg13g2_typ_1p20V_25C_timing.lib";
    const PathTransitions transitions = {{{PathVariant::Open, Edge::Rise}, 20.29},
                                         {{PathVariant::Open, Edge::Fall}, 17.47},
                                         {{PathVariant::Loaded, Edge::Rise}, 25.0},
                                         {{PathVariant::Loaded, Edge::Fall}, 15.0}};
    const std::vector<PathArrival> arrivals =
        run_path_timing(kit, kit.corner(typical), timing, scratch.path() / "path", transitions);
    ASSERT_EQ(arrivals.size(), 4u);

    std::string verilog = "module hand (a, one, zero, z);\n  input a, one, zero;\n  output z;\n"
                          "  wire w1, w2, w3, w4, w5;\n";
    for (int k = 1; k <= 6; ++k) {
        const std::string in = k == 1 ? "a" : fmt::format("w{}", k - 1);
        const std::string out = k == 6 ? "z" : fmt::format("w{}", k);
        if (k % 2)
            verilog += fmt::format("  sg13g2_inv_1 s{} (.A({}), .Y({}));\n", k, in, out);
        else
            verilog += fmt::format("  sg13g2_a221oi_1 s{} (.A1({}), .A2(one), .B1(zero), .B2(zero), .C1(zero), "
                                   ".Y({}));\n", k, in, out);
        verilog += fmt::format("  sg13g2_inv_1 side{} (.A({}), .Y());\n", k, out);
    }
    verilog += "  sg13g2_inv_1 side7 (.A(z), .Y());\nendmodule\n";
    std::ofstream(scratch.path() / "hand.v") << verilog;

    std::string tcl = "read_liberty {" + timing + "}\n";
    tcl += "read_verilog {" + (scratch.path() / "hand.v").string() + "}\n";
    tcl += "link_design hand\n";
    tcl += "set_case_analysis 1 [get_ports one]\nset_case_analysis 0 [get_ports zero]\n";
    tcl += "set_input_delay 0 [get_ports a]\n";
    // in the library's ns
    tcl += "set_input_transition -rise 0.02029 [get_ports a]\nset_input_transition -fall 0.01747 [get_ports a]\n";
    tcl += "report_checks -unconstrained > /dev/null\n";
    tcl += "set vertex [lindex [sta::Pin_vertices [get_pins s6/Y]] 0]\n";
    tcl += "foreach edge {rise fall} {\n";
    tcl += "  puts \"hand $edge [[sta::vertex_worst_arrival_path_rf $vertex $edge max] arrival]\"\n}\n";
    std::ofstream(scratch.path() / "hand.tcl") << tcl;
    const fs::path log = scratch.path() / "hand.log";
    const std::string command = "sta -no_init -no_splash -exit '" + (scratch.path() / "hand.tcl").string() + "' > '" +
                                log.string() + "' 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << read_file(log);

    // six inverting stages: the output edge is the launch edge
    std::map<std::string, double> hand;
    std::istringstream lines(read_file(log));
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string tag, edge;
        double arrival = 0;
        if (words >> tag >> edge >> arrival && tag == "hand") hand[edge] = arrival * 1e12;
    }
    ASSERT_EQ(hand.size(), 2u) << read_file(log);
    for (const PathArrival& arrival : arrivals) {
        if (arrival.variant != PathVariant::Open) continue;
        EXPECT_NEAR(arrival.arrival_ps, hand.at(edge_name(arrival.launch)), 1e-3) << edge_name(arrival.launch);
    }
    EXPECT_GT(std::abs(hand.at("rise") - hand.at("fall")), 10.0);

    // a missing transition fails before OpenSTA runs
    PathTransitions missing = transitions;
    missing.erase({PathVariant::Loaded, Edge::Fall});
    EXPECT_TRUE(contains(error_of([&] { run_path_timing(kit, kit.corner(typical), timing, scratch.path(), missing); }),
                         "no input transition of the fall launch of the loaded path"));
}

}  // namespace
}  // namespace tact
