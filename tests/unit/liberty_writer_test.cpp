// ---------------------------------------------------------------------------
// liberty_writer_test.cpp
// Patch Liberty round trip and OpenSTA read
// ---------------------------------------------------------------------------
#include "liberty/writer.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

std::string case_path(const std::string& name)
{
    return std::string(TACT_CASES_DIR) + "/liberty/" + name;
}

PatchPin input(const std::string& name, double rise, double fall)
{
    PatchPin pin;
    pin.name = name;
    pin.direction = "input";
    pin.rise_capacitance = rise;
    pin.fall_capacitance = fall;
    pin.capacitance = (rise + fall) / 2;
    return pin;
}

PatchPin output(const std::string& name, const std::string& function, const std::string& three_state = "")
{
    PatchPin pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = function;
    pin.three_state = three_state;
    return pin;
}

// Capacitances with more digits than the writer keeps, all different
std::vector<PatchCell> sample_cells()
{
    PatchCell nor2;
    nor2.name = "small_nor2";
    nor2.area = 5.005;
    nor2.pins = {input("A", 0.0175412345, 0.0147598765), input("B", 0.0181234567, 0.0150011223),
                 output("Y", "(!A&!B)")};
    nor2.pins[0].rise_capacitance_range = std::make_pair(0.0167554321, 0.0208512345);
    nor2.pins[0].fall_capacitance_range = std::make_pair(0.0140951234, 0.0148301234);

    PatchCell sdff;
    sdff.name = "small_sdff";
    sdff.area = 20.25;
    sdff.ff.present = true;
    sdff.ff.iq = "IQ";
    sdff.ff.iqn = "IQN";
    sdff.ff.next_state = "(SCE*SCD)+(!SCE*D)";
    sdff.ff.clocked_on = "CLK";
    sdff.ff.clear = "!RESET_B";
    sdff.pins = {input("CLK", 0.00297839, 0.00288558), input("D", 0.00280336, 0.00273737),
                 input("SCD", 0.00290628, 0.00284058), input("SCE", 0.00508748, 0.00460051),
                 input("RESET_B", 0.00509594, 0.00478919), output("Q", "IQ")};

    PatchCell ebufn;
    ebufn.name = "small_ebufn";
    ebufn.area = 10.5;
    PatchPin z = output("Z", "(A)", "(TE_B)");
    z.rise_capacitance = 0.0061234;
    z.fall_capacitance = 0.0059876;
    z.capacitance = 0.0060555;
    ebufn.pins = {input("A", 0.0040123, 0.0039871), input("TE_B", 0.0051234, 0.0049876), z};

    return {nor2, sdff, ebufn};
}

class PatchWriter : public ::testing::Test {
protected:
    void SetUp() override
    {
        shipped_ = read_liberty(case_path("small.lib"));
        header_.library_name = "tact_small_patch";
        header_.generator_command = "tact liberty --kit nokit --corner small_hot";
        header_.shipped = &shipped_;
        header_.corner = "small_hot";
    }

    std::string text(const std::vector<PatchCell>& cells) const
    {
        std::ostringstream out;
        write_patch_liberty(out, header_, cells);
        return out.str();
    }

    template <typename Change>
    void expect_rejected(Change change, const std::string& says)
    {
        std::vector<PatchCell> cells = sample_cells();
        PatchHeader header = header_;
        change(header, cells);
        try {
            std::ostringstream out;
            write_patch_liberty(out, header, cells);
            ADD_FAILURE() << "patch was written although it should fail with '" << says << "'";
        } catch (const PatchLibraryError& error) {
            EXPECT_NE(std::string(error.what()).find(says), std::string::npos) << error.what();
        }
    }

    LibertyLibrary shipped_;
    PatchHeader    header_;
};

// ---------------------------------------------------------------------------
// Round trip
// ---------------------------------------------------------------------------

TEST_F(PatchWriter, RoundTripKeepsEveryValue)
{
    const Scratch scratch("tact_liberty_writer");
    const std::string path = (scratch.path() / "lib" / "nokit" / "small_hot" / "patch.lib").string();
    const std::vector<PatchCell> cells = sample_cells();
    write_patch_liberty(path, header_, cells);

    const LibertyLibrary lib = read_liberty(path);
    EXPECT_EQ(lib.name, "tact_small_patch");
    EXPECT_EQ(lib.time_unit, shipped_.time_unit);
    EXPECT_EQ(lib.voltage_unit, shipped_.voltage_unit);
    EXPECT_EQ(lib.current_unit, shipped_.current_unit);
    EXPECT_EQ(lib.pulling_resistance_unit, shipped_.pulling_resistance_unit);
    EXPECT_EQ(lib.leakage_power_unit, shipped_.leakage_power_unit);
    EXPECT_EQ(lib.capacitive_load_unit_text, shipped_.capacitive_load_unit_text);
    EXPECT_DOUBLE_EQ(lib.capacitive_load_unit_farads, shipped_.capacitive_load_unit_farads);

    EXPECT_DOUBLE_EQ(lib.thresholds.input_rise, shipped_.thresholds.input_rise);
    EXPECT_DOUBLE_EQ(lib.thresholds.input_fall, shipped_.thresholds.input_fall);
    EXPECT_DOUBLE_EQ(lib.thresholds.output_rise, shipped_.thresholds.output_rise);
    EXPECT_DOUBLE_EQ(lib.thresholds.output_fall, shipped_.thresholds.output_fall);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_lower_rise, shipped_.thresholds.slew_lower_rise);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_lower_fall, shipped_.thresholds.slew_lower_fall);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_upper_rise, shipped_.thresholds.slew_upper_rise);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_upper_fall, shipped_.thresholds.slew_upper_fall);
    EXPECT_DOUBLE_EQ(lib.nom_process, shipped_.nom_process);
    EXPECT_DOUBLE_EQ(lib.nom_voltage, shipped_.nom_voltage);
    EXPECT_DOUBLE_EQ(lib.nom_temperature, shipped_.nom_temperature);

    // Only the corner's group is copied
    ASSERT_EQ(lib.operating_conditions.size(), 1u);
    EXPECT_EQ(lib.operating_conditions[0].name, "small_hot");
    EXPECT_DOUBLE_EQ(lib.operating_conditions[0].process, 1.2);
    EXPECT_DOUBLE_EQ(lib.operating_conditions[0].temperature, 110);
    EXPECT_DOUBLE_EQ(lib.operating_conditions[0].voltage, 1.35);
    EXPECT_EQ(lib.default_operating_conditions, "small_hot");

    ASSERT_EQ(lib.cells.size(), cells.size());
    for (const PatchCell& written : cells) {
        SCOPED_TRACE(written.name);
        const LibertyCell& cell = lib.cell(written.name);
        EXPECT_DOUBLE_EQ(cell.area, written.area);

        EXPECT_EQ(cell.ff.present, written.ff.present);
        EXPECT_EQ(cell.ff.iq, written.ff.iq);
        EXPECT_EQ(cell.ff.iqn, written.ff.iqn);
        EXPECT_EQ(cell.ff.next_state, written.ff.next_state);
        EXPECT_EQ(cell.ff.clocked_on, written.ff.clocked_on);
        EXPECT_EQ(cell.ff.clear, written.ff.clear);
        EXPECT_EQ(cell.ff.preset, written.ff.preset);

        ASSERT_EQ(cell.pins.size(), written.pins.size());
        for (std::size_t k = 0; k < written.pins.size(); ++k) {
            const PatchPin& expected = written.pins[k];
            const LibertyPin& pin = cell.pins[k];
            SCOPED_TRACE(expected.name);
            EXPECT_EQ(pin.name, expected.name);
            EXPECT_EQ(pin.direction, expected.direction);
            EXPECT_EQ(pin.function, expected.function);
            EXPECT_EQ(pin.three_state, expected.three_state);
            EXPECT_TRUE(pin.timings.empty());

            const auto check = [](const std::optional<double>& read, const std::optional<double>& value) {
                ASSERT_EQ(read.has_value(), value.has_value());
                if (value) {
                    EXPECT_LT(std::fabs(*read - *value) / *value, 1e-6) << *read << " against " << *value;
                }
            };
            check(pin.capacitance, expected.capacitance);
            check(pin.rise_capacitance, expected.rise_capacitance);
            check(pin.fall_capacitance, expected.fall_capacitance);
        }
    }
}

TEST_F(PatchWriter, FirstLinesAndNoTiming)
{
    const std::string written = text(sample_cells());
    std::istringstream lines(written);
    std::string first, second, third;
    std::getline(lines, first);
    std::getline(lines, second);
    std::getline(lines, third);
    EXPECT_EQ(first, "/* Generated by: tact liberty --kit nokit --corner small_hot */");
    EXPECT_EQ(second, "library (\"tact_small_patch\") {");
    EXPECT_EQ(third, "  delay_model : table_lookup;");

    EXPECT_EQ(written.find("timing"), std::string::npos);
    EXPECT_EQ(written.find("small_tt"), std::string::npos);
}

TEST_F(PatchWriter, OrderIsFixed)
{
    std::vector<PatchCell> cells = sample_cells();
    const std::string forward = text(cells);
    std::reverse(cells.begin(), cells.end());
    EXPECT_EQ(text(cells), forward);

    // Cells by name, pins as given
    EXPECT_LT(forward.find("cell (\"small_ebufn\")"), forward.find("cell (\"small_nor2\")"));
    EXPECT_LT(forward.find("cell (\"small_nor2\")"), forward.find("cell (\"small_sdff\")"));
    EXPECT_LT(forward.find("pin (\"SCE\")"), forward.find("pin (\"RESET_B\")"));
}

TEST_F(PatchWriter, CornerSelection)
{
    header_.corner = "";
    EXPECT_NE(text(sample_cells()).find("operating_conditions (\"small_tt\")"), std::string::npos);

    // A kit name prefix on the shipped group is allowed
    header_.corner = "tt";
    EXPECT_NE(text(sample_cells()).find("default_operating_conditions : \"small_tt\";"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Rejected input
// ---------------------------------------------------------------------------

TEST_F(PatchWriter, UnknownCornerFails)
{
    expect_rejected([](PatchHeader& header, auto&) { header.corner = "nokit"; }, "nokit");
}

TEST_F(PatchWriter, MissingShippedLibraryFails)
{
    expect_rejected([](PatchHeader& header, auto&) { header.shipped = nullptr; }, "shipped");
}

TEST_F(PatchWriter, CommandThatClosesCommentFails)
{
    expect_rejected([](PatchHeader& header, auto&) { header.generator_command = "tact */ x"; }, "*/");
}

TEST_F(PatchWriter, MissingFallCapacitanceFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[0].pins[1].fall_capacitance.reset(); },
                    "cell small_nor2 pin B fall_capacitance");
}

TEST_F(PatchWriter, ThreeStateWithoutCapacitanceFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[2].pins[2].capacitance.reset(); },
                    "cell small_ebufn pin Z capacitance");
}

TEST_F(PatchWriter, CapacitanceOnPlainOutputFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[0].pins[2].capacitance = 0.001; },
                    "cell small_nor2 pin Y");
}

TEST_F(PatchWriter, NonPositiveCapacitanceFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[0].pins[0].rise_capacitance = 0.0; },
                    "rise_capacitance");
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[0].pins[0].rise_capacitance = -1e-3; },
                    "rise_capacitance");
}

TEST_F(PatchWriter, CapacitanceRangesOfASweptPin)
{
    const std::string written = text(sample_cells());
    EXPECT_NE(written.find("      rise_capacitance_range (0.01675543, 0.02085123);\n"), std::string::npos) << written;
    EXPECT_NE(written.find("      fall_capacitance_range (0.01409512, 0.01483012);\n"), std::string::npos) << written;

    // only the swept pin carries them
    size_t ranges = 0;
    for (size_t at = written.find("capacitance_range ("); at != std::string::npos;
         at = written.find("capacitance_range (", at + 1))
        ++ranges;
    EXPECT_EQ(ranges, 2u);
}

TEST_F(PatchWriter, RangeThatMissesItsEdgeValueFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) {
        cells[0].pins[0].rise_capacitance_range = std::make_pair(0.0176, 0.0209);
    }, "does not hold the edge's own value");
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) {
        cells[0].pins[0].fall_capacitance_range = std::make_pair(0.0140, 0.0147);
    }, "does not hold the edge's own value");
}

TEST_F(PatchWriter, RangeWithItsEndsSwappedFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) {
        cells[0].pins[0].fall_capacitance_range = std::make_pair(0.0148301234, 0.0140951234);
    }, "least value 0.01483012 above its greatest");
}

TEST_F(PatchWriter, RangeOnPlainOutputFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) {
        cells[0].pins[2].rise_capacitance_range = std::make_pair(0.001, 0.002);
    }, "cell small_nor2 pin Y");
}

TEST_F(PatchWriter, OutputWithoutFunctionFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[0].pins[2].function.clear(); },
                    "cell small_nor2 pin Y function");
}

TEST_F(PatchWriter, GarbledFunctionFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[0].pins[2].function = "(!A&!B"; },
                    "cell small_nor2 pin Y function");
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[1].ff.next_state = "SCE*"; },
                    "cell small_sdff ff next_state");
}

TEST_F(PatchWriter, BadDirectionFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[0].pins[0].direction = "in"; },
                    "direction 'in'");
}

TEST_F(PatchWriter, ZeroAreaFails)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[1].area = 0; }, "small_sdff has area");
}

TEST_F(PatchWriter, DuplicatesFail)
{
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells.push_back(cells[0]); },
                    "small_nor2 is listed twice");
    expect_rejected([](PatchHeader&, std::vector<PatchCell>& cells) { cells[0].pins[1].name = "A"; },
                    "lists pin A twice");
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

// Reads each file with OpenSTA and returns everything it printed
std::string run_sta(const fs::path& folder, const std::vector<std::string>& libraries, int& status)
{
    const fs::path script = folder / "read.tcl";
    const fs::path log = folder / "sta.log";
    {
        std::ofstream out(script);
        for (const std::string& library : libraries) {
            out << "read_liberty {" << library << "}\n";
        }
        out << "puts \"tact_cells [llength [get_lib_cells */*]]\"\n";
    }
    const std::string command =
        "sta -no_init -no_splash -exit '" + script.string() + "' > '" + log.string() + "' 2>&1";
    status = std::system(command.c_str());

    std::ifstream in(log);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void expect_clean_sta_read(const fs::path& folder, const std::vector<std::string>& libraries, int cells)
{
    int status = -1;
    const std::string log = run_sta(folder, libraries, status);
    ASSERT_EQ(status, 0) << "sta failed or is not on PATH:\n" << log;

    std::string lower = log;
    for (char& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    EXPECT_EQ(lower.find("warning"), std::string::npos) << log;
    EXPECT_EQ(lower.find("error"), std::string::npos) << log;
    EXPECT_NE(log.find("tact_cells " + std::to_string(cells)), std::string::npos) << log;
}

TEST_F(PatchWriter, OpenStaReadsWithoutWarning)
{
    const Scratch scratch("tact_liberty_writer");
    const std::string path = (scratch.path() / "small" / "patch.lib").string();
    write_patch_liberty(path, header_, sample_cells());
    expect_clean_sta_read(scratch.path(), {path}, 3);
}

TEST(PatchWriterKits, OpenStaReadsKitHeaders)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";

    struct Kit {
        const char* name;
        const char* corner;
        const char* file;
    };
    const Kit kits[] = {
        {"sky130hd", "tt_025C_1v80", "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"},
        {"sky130hd", "ss_100C_1v60", "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"},
        {"ihp-sg13g2", "typ_1p20V_25C",
         "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"},
        {"ihp-sg13g2", "fast_1p32V_m40C",
         "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"},
    };

    const Scratch scratch("tact_liberty_writer");
    std::vector<std::string> written;
    for (const Kit& kit : kits) {
        SCOPED_TRACE(kit.corner);
        const LibertyLibrary shipped = read_liberty(std::string(root) + "/" + kit.file, {});

        PatchHeader header;
        header.library_name = std::string("tact_") + kit.name + "_" + kit.corner;
        header.generator_command = std::string("tact liberty --kit ") + kit.name + " --corner " + kit.corner;
        header.shipped = &shipped;
        header.corner = kit.corner;

        const std::string path = (scratch.path() / kit.name / kit.corner / "patch.lib").string();
        write_patch_liberty(path, header, sample_cells());
        written.push_back(path);

        const LibertyLibrary back = read_liberty(path);
        ASSERT_EQ(back.operating_conditions.size(), 1u);
        EXPECT_EQ(back.operating_conditions[0].name, shipped.operating_conditions[0].name);
        EXPECT_DOUBLE_EQ(back.operating_conditions[0].voltage, shipped.operating_conditions[0].voltage);
        EXPECT_EQ(back.capacitive_load_unit_text, shipped.capacitive_load_unit_text);
    }
    expect_clean_sta_read(scratch.path(), written, 12);
}

}  // namespace
}  // namespace tact
