// ---------------------------------------------------------------------------
// kit_test.cpp
// Kit description loading and rejection of bad files
// ---------------------------------------------------------------------------
#include "engine/kit.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <initializer_list>
#include <regex>
#include <string>

#include <gtest/gtest.h>

namespace tact {
namespace {

const std::string kits_dir = std::string(TACT_SOURCE_DIR) + "/kits";
const std::string cases_dir = std::string(TACT_CASES_DIR) + "/kits";

void expect_kit_error(const std::string& file, std::initializer_list<std::string> fragments)
{
    const std::string path = cases_dir + "/" + file;
    try {
        load_kit(path);
        ADD_FAILURE() << path << " loaded without error";
    } catch (const KitError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find(path), std::string::npos) << message;
        for (const std::string& fragment : fragments)
            EXPECT_NE(message.find(fragment), std::string::npos) << "'" << fragment << "' not in: " << message;
    }
}

// nom_voltage and nom_temperature from a Liberty header
std::pair<double, double> liberty_nominal(const std::string& path)
{
    std::ifstream in(path);
    std::regex voltage(R"(^\s*nom_voltage\s*:\s*([-0-9.eE+]+)\s*;)");
    std::regex temperature(R"(^\s*nom_temperature\s*:\s*([-0-9.eE+]+)\s*;)");
    double vdd = NAN, celsius = NAN;
    std::string line;
    for (int count = 0; count < 400 && std::getline(in, line); ++count) {
        std::smatch match;
        if (std::regex_search(line, match, voltage)) vdd = std::stod(match[1]);
        if (std::regex_search(line, match, temperature)) celsius = std::stod(match[1]);
    }
    return {vdd, celsius};
}

// ---------------------------------------------------------------------------
// Shipped kit files
// ---------------------------------------------------------------------------
TEST(Kit, LoadsSky130)
{
    const Kit kit = load_kit_by_name(kits_dir, "sky130hd");
    EXPECT_EQ(kit.library, "sky130_fd_sc_hd");
    EXPECT_EQ(kit.signoff_kit, "sky130hd");
    EXPECT_EQ(kit.netlist_source, "magic");
    EXPECT_TRUE(kit.osdi.empty());
    EXPECT_EQ(kit.driver_cell, "sky130_fd_sc_hd__inv_1");

    ASSERT_EQ(kit.corners.size(), 3u);
    EXPECT_EQ(kit.corners[0].name, "tt_025C_1v80");
    EXPECT_EQ(kit.corners[1].name, "ss_100C_1v60");
    EXPECT_EQ(kit.corners[2].name, "ff_n40C_1v95");
    EXPECT_EQ(kit.corners[1].section, "ss");
    EXPECT_DOUBLE_EQ(kit.corner("ff_n40C_1v95").vdd, 1.95);
    EXPECT_DOUBLE_EQ(kit.corner("ff_n40C_1v95").temperature, -40);

    EXPECT_TRUE(kit.is_supply("VPB"));
    EXPECT_TRUE(kit.is_supply("VNB"));
    EXPECT_FALSE(kit.is_supply("A"));
    EXPECT_EQ(kit.supplies.at("VGND"), "0");

    ASSERT_EQ(kit.cells.size(), 7u);
    EXPECT_EQ(kit.cells[0].name, "sky130_fd_sc_hd__nor2_8");
    EXPECT_EQ(kit.cells[0].counterpart, "sg13g2_nor2_2");

    // cells without a counterpart carry the reason
    EXPECT_EQ(kit.cells[3].name, "sky130_fd_sc_hd__mux2i_2");
    EXPECT_TRUE(kit.cells[3].counterpart.empty());
    EXPECT_EQ(kit.cells[3].no_counterpart, "sg13g2_stdcell has no inverting multiplexer");
    EXPECT_EQ(kit.cells[4].no_counterpart, "sg13g2_stdcell has no adder");

    // ebufn_4 Z ships capacitance alone
    EXPECT_EQ(kit.cells[5].name, "sky130_fd_sc_hd__ebufn_4");
    ASSERT_EQ(kit.cells[5].shipped.size(), 1u);
    EXPECT_EQ(kit.cells[5].shipped.at("Z"), "capacitance");
    EXPECT_EQ(kit.counterpart_kit, "sg13g2");

    // the flip-flop's counterpart needs its clear tied off
    const auto flip_flop = std::find_if(kit.cells.begin(), kit.cells.end(), [](const KitCell& cell) {
        return cell.name == "sky130_fd_sc_hd__sdfxtp_1";
    });
    ASSERT_NE(flip_flop, kit.cells.end());
    EXPECT_EQ(flip_flop->counterpart, "sg13g2_sdfrbpq_1");
    EXPECT_EQ(flip_flop->ties, (std::map<std::string, bool>{{"RESET_B", true}}));
}

TEST(Kit, LoadsSg13g2)
{
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    EXPECT_EQ(kit.library, "sg13g2_stdcell");
    EXPECT_EQ(kit.signoff_kit, "ihp-sg13g2");
    EXPECT_EQ(kit.netlist_source, "spice");
    ASSERT_EQ(kit.osdi.size(), 2u);
    EXPECT_NE(kit.osdi[0].find("/psp103.osdi"), std::string::npos);
    EXPECT_NE(kit.osdi[1].find("/psp103_nqs.osdi"), std::string::npos);

    ASSERT_EQ(kit.corners.size(), 3u);
    EXPECT_EQ(kit.corners[0].name, "typ_1p20V_25C");
    EXPECT_EQ(kit.corners[0].section, "mos_tt");
    EXPECT_EQ(kit.corners[2].section, "mos_ff");
    EXPECT_NE(kit.corner("slow_1p08V_125C").liberty.find("sg13g2_stdcell_slow_1p08V_125C.lib"),
              std::string::npos);

    EXPECT_TRUE(kit.is_supply("VDD"));
    EXPECT_EQ(kit.supplies.at("VSS"), "0");
    ASSERT_EQ(kit.cells.size(), 5u);
    EXPECT_EQ(kit.cells[1].name, "sg13g2_inv_1");
    EXPECT_TRUE(kit.cells[1].ties.empty());
    EXPECT_EQ(kit.counterpart_kit, "sky130hd");

    // sg13g2_ebufn_4 Z ships both edges, so it names no attribute
    EXPECT_EQ(kit.cells[3].name, "sg13g2_ebufn_4");
    EXPECT_EQ(kit.cells[3].counterpart, "sky130_fd_sc_hd__ebufn_4");
    EXPECT_TRUE(kit.cells[3].shipped.empty());
}

TEST(Kit, CornersMatchLibertyHeaders)
{
    for (const std::string name : {"sky130hd", "sg13g2"}) {
        const Kit kit = load_kit_by_name(kits_dir, name);
        for (const KitCorner& corner : kit.corners) {
            auto [vdd, celsius] = liberty_nominal(corner.liberty);
            EXPECT_DOUBLE_EQ(corner.vdd, vdd) << name << " " << corner.name;
            EXPECT_DOUBLE_EQ(corner.temperature, celsius) << name << " " << corner.name;
        }
    }
}

TEST(Kit, UnknownCornerNamesKit)
{
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    try {
        kit.corner("tt_025C_1v80");
        ADD_FAILURE() << "corner lookup did not fail";
    } catch (const KitError& error) {
        EXPECT_NE(std::string(error.what()).find("sg13g2"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("tt_025C_1v80"), std::string::npos);
    }
}

// ---------------------------------------------------------------------------
// Rejected inputs
// ---------------------------------------------------------------------------
TEST(Kit, UnknownKitFails)
{
    try {
        load_kit_by_name(kits_dir, "nokit");
        ADD_FAILURE() << "kit nokit loaded";
    } catch (const KitError& error) {
        EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos);
    }
}

TEST(Kit, MissingKeyFails) { expect_kit_error("missing_key.toml", {"corner[0].vdd", ":28:"}); }

TEST(Kit, WrongTypeFails) { expect_kit_error("wrong_type.toml", {"corner[0].vdd", "number", ":31:"}); }

TEST(Kit, BadSupplyFails) { expect_kit_error("bad_supply.toml", {"supplies.VSS", "gnd", ":21:"}); }

TEST(Kit, GarbledFileFails) { expect_kit_error("garbled.toml", {":21:"}); }

TEST(Kit, MissingSectionFails) { expect_kit_error("bad_section.toml", {"mos_typical", ":30:"}); }

TEST(Kit, MissingCounterpartFails) { expect_kit_error("no_counterpart.toml", {"no_counterpart", ":34:"}); }

TEST(Kit, KitMedianLimitOutsideItsRangeFails)
{
    expect_kit_error("bad_limit.toml", {"kit_median_limit_pct", "between 0 and 100", ":13:"});
}

TEST(Kit, MissingFileFails) { expect_kit_error("missing_file.toml", {"'lef'", "nokit.lef", ":9:"}); }

TEST(Kit, ShippedAttributeIsReadPerPin)
{
    const Kit kit = load_kit(cases_dir + "/shipped.toml");
    ASSERT_EQ(kit.cells.size(), 2u);
    EXPECT_TRUE(kit.cells[0].shipped.empty());
    EXPECT_EQ(kit.cells[1].shipped, (std::map<std::string, std::string>{{"Z", "capacitance"}}));
}

TEST(Kit, ShippedAttributeThatIsNoPinCapacitanceFails)
{
    expect_kit_error("bad_shipped.toml", {"cell[1].shipped.Z", "max_capacitance", ":41:"});
}

TEST(Kit, CellKeepsTheLineOfItsTable)
{
    const Kit kit = load_kit(cases_dir + "/shipped.toml");
    ASSERT_EQ(kit.cells.size(), 2u);
    EXPECT_EQ(kit.cells[0].line, 34);
    EXPECT_EQ(kit.cells[1].line, 38);
}

TEST(Kit, MissingCounterpartKitFails) { expect_kit_error("missing_counterpart_kit.toml", {"'counterpart_kit'"}); }

TEST(Kit, CounterpartKitThatIsTheKitItselfFails)
{
    expect_kit_error("self_counterpart.toml", {"counterpart_kit", "itself", ":12:"});
}

TEST(Kit, SkewSweepIsRead)
{
    const Kit kit = load_kit(cases_dir + "/skew.toml");
    EXPECT_EQ(kit.skew.cells, (std::vector<std::string>{"sg13g2_inv_1"}));
    EXPECT_EQ(kit.skew.figure_cell, "sg13g2_inv_1");
    EXPECT_EQ(kit.skew.figure_pin, "A");
    EXPECT_EQ(kit.skew.figure_edge, "fall");
    EXPECT_EQ(kit.skew.predicted, "smaller");
    EXPECT_EQ(kit.skew.min_pct, 2);

    // no [skew] table, no sweep
    EXPECT_TRUE(load_kit(cases_dir + "/shipped.toml").skew.cells.empty());
}

TEST(Kit, SkewCellThatIsNotAuditedFails)
{
    expect_kit_error("skew_unaudited.toml", {"sg13g2_nor2_2", "not an audited", ":44:"});
}

TEST(Kit, SkewFigureWithoutItsEdgeFails) { expect_kit_error("skew_figure.toml", {"CELL/PIN/EDGE", ":45:"}); }

TEST(Kit, SkewSensePredictedWithoutItsLeastSizeFails)
{
    expect_kit_error("skew_unpaired.toml", {"skew.min_pct", "together", ":43:"});
}

TEST(Kit, TimingWaveformIsRead)
{
    const Kit kit = load_kit(cases_dir + "/timing.toml");
    ASSERT_EQ(kit.timing.waveform.size(), 4u);
    EXPECT_DOUBLE_EQ(kit.timing.waveform[1].first, 0.5);
    EXPECT_DOUBLE_EQ(kit.timing.waveform[2].second, 0.9);
    EXPECT_TRUE(load_kit(cases_dir + "/skew.toml").timing.waveform.empty());
}

TEST(Kit, TimingWaveformThatIsNoEdgeFails)
{
    expect_kit_error("timing_late.toml", {"timing.waveform[2]", "later", ":51:"});
    expect_kit_error("timing_share.toml", {"timing.waveform[2][1]", "0 to 1", ":51:"});
    expect_kit_error("timing_ends.toml", {"timing.waveform", "share 0 to share 1", ":51:"});
    expect_kit_error("timing_pair.toml", {"timing.waveform[1]", "[time, share]", ":51:"});
}

TEST(Kit, TimingPathIsRead)
{
    const Kit kit = load_kit(cases_dir + "/timing_path.toml");
    EXPECT_EQ(kit.timing.path, (std::vector<std::string>{"inv_1", "inv_1", "inv_1"}));
    EXPECT_TRUE(load_kit(cases_dir + "/timing.toml").timing.path.empty());
}

TEST(Kit, TimingPathOfAnotherRingFails)
{
    expect_kit_error("timing_path_ring.toml", {"timing.path[1]", "a221oi_1", ":52:"});
    expect_kit_error("timing_path_driver.toml", {"timing.path", "driver cell sg13g2_ebufn_4", ":52:"});
}

TEST(Kit, MissingKitFileFails) { expect_kit_error("absent.toml", {"not found"}); }

TEST(Kit, UnsetPdkRootFails)
{
    const char* saved = std::getenv("PDK_ROOT");
    ASSERT_NE(saved, nullptr);

    struct Restore {
        std::string root;
        ~Restore() { ::setenv("PDK_ROOT", root.c_str(), 1); }
    } restore{saved};

    ::unsetenv("PDK_ROOT");
    try {
        load_kit_by_name(kits_dir, "sg13g2");
        ADD_FAILURE() << "kit loaded without PDK_ROOT";
    } catch (const KitError& error) {
        EXPECT_NE(std::string(error.what()).find("PDK_ROOT"), std::string::npos) << error.what();
    }
}

} // namespace
} // namespace tact
