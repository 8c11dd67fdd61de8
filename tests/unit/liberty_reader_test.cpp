// ---------------------------------------------------------------------------
// liberty_reader_test.cpp
// Liberty reader on hand-written and shipped libraries
// ---------------------------------------------------------------------------
#include "liberty/function.h"
#include "liberty/reader.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <ostream>
#include <string>
#include <vector>

namespace tact {
namespace {

std::string case_path(const std::string& name)
{
    return std::string(TACT_CASES_DIR) + "/liberty/" + name;
}

// Runs `action`, expects a LibertyError and returns its message
template <typename Action>
std::string error_of(Action action)
{
    try {
        action();
    } catch (const LibertyError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no LibertyError was thrown";
    return "";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

const LibertyTiming& timing_of(const LibertyPin& pin, const std::string& related)
{
    for (const LibertyTiming& timing : pin.timings) {
        if (timing.related_pin == related) return timing;
    }
    throw std::runtime_error("no timing related to " + related);
}

// ---------------------------------------------------------------------------
// Hand-written library
// ---------------------------------------------------------------------------

class SmallLibrary : public ::testing::Test {
protected:
    static void SetUpTestSuite() { library_ = new LibertyLibrary(read_liberty(case_path("small.lib"))); }
    static void TearDownTestSuite() { delete library_; }

    static LibertyLibrary* library_;
};

LibertyLibrary* SmallLibrary::library_ = nullptr;

TEST_F(SmallLibrary, Header)
{
    const LibertyLibrary& lib = *library_;
    EXPECT_EQ(lib.name, "tact_small");
    EXPECT_EQ(lib.path, case_path("small.lib"));
    EXPECT_EQ(lib.time_unit, "1ns");
    EXPECT_EQ(lib.voltage_unit, "1V");
    EXPECT_EQ(lib.current_unit, "1mA");
    EXPECT_EQ(lib.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(lib.leakage_power_unit, "1nW");
    EXPECT_DOUBLE_EQ(lib.capacitive_load_unit_farads, 1e-12);
    EXPECT_EQ(lib.capacitive_load_unit_text, "1.0000000000, pf");

    // Every threshold differs, so a swapped pair shows
    EXPECT_DOUBLE_EQ(lib.thresholds.input_rise, 52.0);
    EXPECT_DOUBLE_EQ(lib.thresholds.input_fall, 48.0);
    EXPECT_DOUBLE_EQ(lib.thresholds.output_rise, 53.0);
    EXPECT_DOUBLE_EQ(lib.thresholds.output_fall, 47.0);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_lower_rise, 19.0);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_lower_fall, 21.0);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_upper_rise, 81.0);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_upper_fall, 79.0);

    EXPECT_DOUBLE_EQ(lib.nom_process, 1.0);
    EXPECT_DOUBLE_EQ(lib.nom_voltage, 1.5);
    EXPECT_DOUBLE_EQ(lib.nom_temperature, 25.0);
    EXPECT_EQ(lib.default_operating_conditions, "small_tt");

    ASSERT_EQ(lib.operating_conditions.size(), 2u);
    EXPECT_EQ(lib.operating_conditions[0].name, "small_tt");
    EXPECT_DOUBLE_EQ(lib.operating_conditions[0].voltage, 1.5);
    EXPECT_EQ(lib.operating_conditions[1].name, "small_hot");
    EXPECT_DOUBLE_EQ(lib.operating_conditions[1].process, 1.2);
    EXPECT_DOUBLE_EQ(lib.operating_conditions[1].temperature, 110);
    EXPECT_DOUBLE_EQ(lib.operating_conditions[1].voltage, 1.35);

    EXPECT_EQ(lib.cells.size(), 3u);
}

TEST_F(SmallLibrary, PinsOfQuotedCell)
{
    const LibertyCell& cell = library_->cell("small_nor2");
    EXPECT_EQ(cell.line, 56);
    EXPECT_DOUBLE_EQ(cell.area, 5.005);
    EXPECT_FALSE(cell.ff.present);

    // pg_pin groups are not pins
    ASSERT_EQ(cell.pins.size(), 3u);
    EXPECT_EQ(cell.pins[0].name, "A");
    EXPECT_EQ(cell.pins[1].name, "B");
    EXPECT_EQ(cell.pins[2].name, "Y");
    EXPECT_EQ(cell.pin("VDD"), nullptr);

    const LibertyPin* a = cell.pin("A");
    ASSERT_NE(a, nullptr);
    EXPECT_EQ(a->line, 61);
    EXPECT_EQ(a->direction, "input");
    EXPECT_DOUBLE_EQ(*a->capacitance, 0.0021);
    EXPECT_DOUBLE_EQ(*a->rise_capacitance, 0.0022);
    EXPECT_DOUBLE_EQ(*a->fall_capacitance, 0.0020);
    EXPECT_TRUE(a->timings.empty());

    const LibertyPin* y = cell.pin("Y");
    ASSERT_NE(y, nullptr);
    EXPECT_EQ(y->direction, "output");
    EXPECT_EQ(y->function, "(!A&!B)");
    EXPECT_FALSE(y->capacitance.has_value());
    EXPECT_EQ(y->timings.size(), 2u);
}

TEST_F(SmallLibrary, TableAsWritten)
{
    const LibertyTiming& timing = timing_of(*library_->cell("small_nor2").pin("Y"), "A");
    EXPECT_EQ(timing.timing_sense, "negative_unate");
    EXPECT_EQ(timing.timing_type, "combinational");
    EXPECT_EQ(timing.when, "");

    ASSERT_TRUE(timing.cell_rise.has_value());
    const LibertyTable& table = *timing.cell_rise;
    EXPECT_EQ(table.index_1, (std::vector<double>{0.01, 0.1, 1.0}));
    EXPECT_EQ(table.index_2, (std::vector<double>{0.001, 0.01}));
    ASSERT_EQ(table.values.size(), 3u);
    EXPECT_EQ(table.values[0], (std::vector<double>{0.011, 0.012}));
    EXPECT_EQ(table.values[1], (std::vector<double>{0.021, 0.022}));
    EXPECT_EQ(table.values[2], (std::vector<double>{0.031, 0.032}));
}

TEST_F(SmallLibrary, LoadFirstTemplateIsTransposed)
{
    const LibertyTiming& timing = timing_of(*library_->cell("small_nor2").pin("Y"), "A");
    ASSERT_TRUE(timing.cell_fall.has_value());
    const LibertyTable& table = *timing.cell_fall;

    // Written as index_1 load (0.002, 0.02) and index_2 transition
    EXPECT_EQ(table.index_1, (std::vector<double>{0.02, 0.2, 2.0}));
    EXPECT_EQ(table.index_2, (std::vector<double>{0.002, 0.02}));
    ASSERT_EQ(table.values.size(), 3u);
    EXPECT_EQ(table.values[0], (std::vector<double>{0.111, 0.112}));
    EXPECT_EQ(table.values[1], (std::vector<double>{0.121, 0.122}));
    EXPECT_EQ(table.values[2], (std::vector<double>{0.131, 0.132}));
}

TEST_F(SmallLibrary, OneAxisAndScalarTables)
{
    const LibertyTiming& timing = timing_of(*library_->cell("small_nor2").pin("Y"), "A");

    ASSERT_TRUE(timing.rise_transition.has_value());
    const LibertyTable& line = *timing.rise_transition;
    EXPECT_EQ(line.index_1, (std::vector<double>{1, 2, 3}));
    EXPECT_TRUE(line.index_2.empty());
    ASSERT_EQ(line.values.size(), 3u);
    EXPECT_EQ(line.values[0], std::vector<double>{0.5});
    EXPECT_EQ(line.values[2], std::vector<double>{0.7});

    ASSERT_TRUE(timing.fall_transition.has_value());
    const LibertyTable& scalar = *timing.fall_transition;
    EXPECT_TRUE(scalar.index_1.empty());
    EXPECT_TRUE(scalar.index_2.empty());
    ASSERT_EQ(scalar.values.size(), 1u);
    EXPECT_EQ(scalar.values[0], std::vector<double>{0.25});
}

TEST_F(SmallLibrary, TemplateIndexIsInherited)
{
    const LibertyTiming& timing = timing_of(*library_->cell("small_nor2").pin("Y"), "B");
    EXPECT_EQ(timing.when, "!A");
    EXPECT_EQ(timing.timing_sense, "negative_unate");
    EXPECT_FALSE(timing.cell_fall.has_value());

    ASSERT_TRUE(timing.cell_rise.has_value());
    const LibertyTable& table = *timing.cell_rise;
    EXPECT_EQ(table.index_1, (std::vector<double>{1, 2, 3}));
    EXPECT_EQ(table.index_2, (std::vector<double>{1, 2}));
    EXPECT_EQ(table.values[2], (std::vector<double>{5, 6}));
}

TEST_F(SmallLibrary, FlipFlopWithUnquotedNames)
{
    const LibertyCell& cell = library_->cell("small_sdff");
    ASSERT_TRUE(cell.ff.present);
    EXPECT_EQ(cell.ff.iq, "IQ");
    EXPECT_EQ(cell.ff.iqn, "IQN");
    EXPECT_EQ(cell.ff.next_state, "(SCE*SCD)+(!SCE*D)");
    EXPECT_EQ(cell.ff.clocked_on, "CLK");
    EXPECT_EQ(cell.ff.clear, "!RESET_B");
    EXPECT_EQ(cell.ff.preset, "");

    // Pins of test_cell stay out; pin (D, SCD) declares two pins
    std::vector<std::string> names;
    for (const LibertyPin& pin : cell.pins) names.push_back(pin.name);
    EXPECT_EQ(names, (std::vector<std::string>{"CLK", "D", "SCD", "SCE", "RESET_B", "Q"}));
    EXPECT_EQ(cell.pin("TEST_ONLY"), nullptr);
    EXPECT_DOUBLE_EQ(*cell.pin("SCD")->capacitance, 0.0027);
    EXPECT_DOUBLE_EQ(*cell.pin("D")->capacitance, 0.0027);

    const LibertyPin* clock = cell.pin("CLK");
    EXPECT_EQ(clock->direction, "input");
    EXPECT_DOUBLE_EQ(*clock->rise_capacitance, 0.00297);
    EXPECT_DOUBLE_EQ(*clock->fall_capacitance, 0.00288);
    EXPECT_EQ(cell.pin("Q")->function, "IQ");
}

TEST_F(SmallLibrary, ThreeStateAfterContinuedString)
{
    // The cell follows a string continued with a backslash, so its line
    // shows that continuations are counted
    const LibertyCell& cell = library_->cell("small_ebufn");
    EXPECT_EQ(cell.line, 171);
    EXPECT_EQ(cell.pin("A")->line, 173);

    const LibertyPin* z = cell.pin("Z");
    ASSERT_NE(z, nullptr);
    EXPECT_EQ(z->direction, "output");
    EXPECT_EQ(z->function, "(A)");
    EXPECT_EQ(z->three_state, "(TE_B)");
    EXPECT_DOUBLE_EQ(*z->capacitance, 0.006);
}

TEST_F(SmallLibrary, AbsentCellNamesFile)
{
    const std::string message = error_of([] { library_->cell("nokit_nand2"); });
    EXPECT_TRUE(contains(message, "small.lib")) << message;
    EXPECT_TRUE(contains(message, "nokit_nand2")) << message;
}

TEST(LibertyReader, OnlyCellsKeepsRequested)
{
    const LibertyLibrary lib = read_liberty(case_path("small.lib"), {"small_ebufn", "small_sdff"});
    EXPECT_EQ(lib.cells.size(), 2u);
    EXPECT_EQ(lib.cells.count("small_nor2"), 0u);
    EXPECT_EQ(lib.cell("small_sdff").pins.size(), 6u);
}

TEST(LibertyReader, OnlyCellsAbsentIsError)
{
    const std::string message = error_of([] { read_liberty(case_path("small.lib"), {"small_nor2", "nokit_inv"}); });
    EXPECT_TRUE(contains(message, "small.lib")) << message;
    EXPECT_TRUE(contains(message, "nokit_inv")) << message;
}

TEST(LibertyReader, FemtofaradUnit)
{
    const LibertyLibrary lib = read_liberty(case_path("capacitance_ff.lib"));
    EXPECT_DOUBLE_EQ(lib.capacitive_load_unit_farads, 1e-15);
    EXPECT_EQ(lib.capacitive_load_unit_text, "1, ff");
    EXPECT_DOUBLE_EQ(*lib.cell("c1").pin("A")->capacitance, 1.75);
}

// ---------------------------------------------------------------------------
// Bad input
// ---------------------------------------------------------------------------

struct BadCase {
    const char* file;
    const char* where;
    const char* says;
};

void PrintTo(const BadCase& bad, std::ostream* out) { *out << bad.file; }

class BadLibrary : public ::testing::TestWithParam<BadCase> {};

TEST_P(BadLibrary, NamesFileAndLine)
{
    const BadCase& bad = GetParam();
    const std::string message = error_of([&] { read_liberty(case_path(bad.file)); });
    EXPECT_TRUE(contains(message, std::string(bad.file) + ":" + bad.where + ":")) << message;
    EXPECT_TRUE(contains(message, bad.says)) << message;
}

INSTANTIATE_TEST_SUITE_P(
    Files, BadLibrary,
    ::testing::Values(BadCase{"missing_threshold.lib",     "2",  "slew_upper_threshold_pct_fall"},
                      BadCase{"missing_semicolon.lib",     "29", "expected ';'"},
                      BadCase{"unclosed_group.lib",        "1",  "not closed"},
                      BadCase{"bad_number.lib",            "30", "0.00x1"},
                      BadCase{"bad_table_size.lib",        "34", "do not match"},
                      BadCase{"bad_template_variable.lib", "33", "related_pin_transition"},
                      BadCase{"unknown_template.lib",      "33", "delay_9x9"}),
    [](const ::testing::TestParamInfo<BadCase>& info) {
        std::string name = info.param.file;
        return name.substr(0, name.find('.'));
    });

TEST(LibertyReader, MissingFileIsError)
{
    const std::string message = error_of([] { read_liberty(case_path("nokit.lib")); });
    EXPECT_TRUE(contains(message, "nokit.lib")) << message;
}

struct BadText {
    const char* name;
    const char* text;
    int         line;
    const char* says;
};

void PrintTo(const BadText& bad, std::ostream* out) { *out << bad.name; }

class BadSyntax : public ::testing::TestWithParam<BadText> {};

TEST_P(BadSyntax, NamesLine)
{
    const BadText& bad = GetParam();
    const std::string message = error_of([&] { parse_liberty(bad.text, "inline.lib"); });
    EXPECT_TRUE(contains(message, "inline.lib:" + std::to_string(bad.line) + ":")) << message;
    EXPECT_TRUE(contains(message, bad.says)) << message;
}

INSTANTIATE_TEST_SUITE_P(
    Tokens, BadSyntax,
    ::testing::Values(BadText{"Empty",           "  \n\n",                                  3, "no library group"},
                      BadText{"NotLibrary",      "cell (a) {\n}\n",                        1, "library group"},
                      BadText{"OpenComment",     "library (a) {\n/* never\nclosed\n}\n",  2, "comment is not closed"},
                      BadText{"OpenString",      "library (a) {\n  x : \"abc;\n}\n",      2, "string is not closed"},
                      BadText{"StrayBackslash",  "library (a) {\n  x : 1; \\ y\n}\n",     2, "stray backslash"},
                      BadText{"TextAfterLibrary","library (a) {\n}\nextra : 1;\n",        3, "after the library group"},
                      BadText{"MissingValue",    "library (a) {\n  x : ;\n}\n",           2, "expected a value"},
                      BadText{"BadArguments",    "library (a) {\n  x (1, , 2);\n}\n",     2, "unexpected ','"},
                      BadText{"NoSeparator",     "library (a) {\n  x 1;\n}\n",            2, "expected ':' or '('"},
                      BadText{"NoTerminator",    "library (a) {\n  x (1)\n  y : 2;\n}\n", 2, "expected ';' or '{'"}),
    [](const ::testing::TestParamInfo<BadText>& info) { return std::string(info.param.name); });

// ---------------------------------------------------------------------------
// Shipped libraries
// ---------------------------------------------------------------------------

struct ShippedCorner {
    const char* kit;
    const char* corner;
    const char* file;
    const char* nor2;
    double      capacitance, rise, fall, area;
    const char* conditions;
    double      voltage, temperature;
    const char* inv1;
    double      cell_rise_00, cell_rise_10;
};

// Values read from the shipped files at each corner
const ShippedCorner shipped_corners[] = {
    {"sky130", "tt_025C_1v80", "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
     "sky130_fd_sc_hd__nor2_8", 0.016977, 0.017855, 0.016099, 20.0192, "tt_025C_1v80", 1.8, 25,
     "sky130_fd_sc_hd__inv_1", 0.0203433, -1},
    {"sky130", "ss_100C_1v60", "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib",
     "sky130_fd_sc_hd__nor2_8", 0.017057, 0.017759, 0.016356, 20.0192, "ss_100C_1v60", 1.6, 100,
     "sky130_fd_sc_hd__inv_1", 0.0308501, -1},
    {"sky130", "ff_n40C_1v95", "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib",
     "sky130_fd_sc_hd__nor2_8", 0.01705, 0.017944, 0.016156, 20.0192, "ff_n40C_1v95", 1.95, -40,
     "sky130_fd_sc_hd__inv_1", 0.0151856, -1},
    {"sg13g2", "typ_1p20V_25C", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
     "sg13g2_nor2_2", 0.00580332, 0.0057576, 0.00584904, 10.8864, "sg13g2_stdcell_typ_1p20V_25C", 1.2, 25,
     "sg13g2_inv_1", 0.0205647, 0.0398334},
    {"sg13g2", "slow_1p08V_125C", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
     "sg13g2_nor2_2", 0.0054019, 0.00542901, 0.00537479, 10.8864, "sg13g2_stdcell_slow_1p08V_125C", 1.08, 125,
     "sg13g2_inv_1", 0.028213, 0.05553},
    {"sg13g2", "fast_1p32V_m40C", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
     "sg13g2_nor2_2", 0.00626776, 0.00613637, 0.00639916, 10.8864, "sg13g2_stdcell_fast_1p32V_m40C", 1.32, -40,
     "sg13g2_inv_1", 0.0150768, 0.0270412},
};

void PrintTo(const ShippedCorner& corner, std::ostream* out) { *out << corner.kit << " " << corner.corner; }

class ShippedLibrary : public ::testing::TestWithParam<ShippedCorner> {};

TEST_P(ShippedLibrary, ReadsEveryCell)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";

    const ShippedCorner& c = GetParam();
    const LibertyLibrary lib = read_liberty(std::string(root) + "/" + c.file);

    EXPECT_GT(lib.cells.size(), 80u);
    EXPECT_DOUBLE_EQ(lib.capacitive_load_unit_farads, 1e-12);
    EXPECT_EQ(lib.time_unit, "1ns");
    EXPECT_DOUBLE_EQ(lib.thresholds.input_rise, 50);
    EXPECT_DOUBLE_EQ(lib.thresholds.input_fall, 50);
    EXPECT_DOUBLE_EQ(lib.thresholds.output_rise, 50);
    EXPECT_DOUBLE_EQ(lib.thresholds.output_fall, 50);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_lower_rise, 20);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_lower_fall, 20);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_upper_rise, 80);
    EXPECT_DOUBLE_EQ(lib.thresholds.slew_upper_fall, 80);
    EXPECT_DOUBLE_EQ(lib.nom_voltage, c.voltage);
    EXPECT_DOUBLE_EQ(lib.nom_temperature, c.temperature);

    ASSERT_EQ(lib.operating_conditions.size(), 1u);
    EXPECT_EQ(lib.operating_conditions[0].name, c.conditions);
    EXPECT_DOUBLE_EQ(lib.operating_conditions[0].voltage, c.voltage);
    EXPECT_DOUBLE_EQ(lib.operating_conditions[0].temperature, c.temperature);
    EXPECT_EQ(lib.default_operating_conditions, c.conditions);

    const LibertyCell& nor2 = lib.cell(c.nor2);
    EXPECT_DOUBLE_EQ(nor2.area, c.area);
    const LibertyPin* a = nor2.pin("A");
    ASSERT_NE(a, nullptr);
    EXPECT_EQ(a->direction, "input");
    EXPECT_DOUBLE_EQ(*a->capacitance, c.capacitance);
    EXPECT_DOUBLE_EQ(*a->rise_capacitance, c.rise);
    EXPECT_DOUBLE_EQ(*a->fall_capacitance, c.fall);

    const LibertyPin* y = lib.cell(c.inv1).pin("Y");
    ASSERT_NE(y, nullptr);
    ASSERT_EQ(y->timings.size(), 1u);
    ASSERT_TRUE(y->timings[0].cell_rise.has_value());
    const LibertyTable& table = *y->timings[0].cell_rise;
    EXPECT_EQ(table.index_1.size(), 7u);
    EXPECT_EQ(table.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(table.values[0][0], c.cell_rise_00);
    if (c.cell_rise_10 > 0) {
        EXPECT_DOUBLE_EQ(table.values[1][0], c.cell_rise_10);
    }
}

INSTANTIATE_TEST_SUITE_P(
    Corners, ShippedLibrary, ::testing::ValuesIn(shipped_corners),
    [](const ::testing::TestParamInfo<ShippedCorner>& info) {
        return std::string(info.param.kit) + "_" + info.param.corner;
    });

// The counterparts of Table 3 must match when read from the kits
TEST(ShippedLibrary, CounterpartsMatchByFunction)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";

    const LibertyLibrary sky130 = read_liberty(
        std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
        {"sky130_fd_sc_hd__nor2_8", "sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__ebufn_4",
         "sky130_fd_sc_hd__sdfxtp_1"});
    const LibertyLibrary sg13g2 = read_liberty(
        std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        {"sg13g2_nor2_2", "sg13g2_a221oi_1", "sg13g2_ebufn_4", "sg13g2_sdfrbpq_1"});

    const auto output_function = [](const LibertyCell& cell, const char* pin) {
        const LibertyPin* found = cell.pin(pin);
        if (!found) throw std::runtime_error(cell.name + " has no pin " + pin);
        return parse_function(found->function);
    };

    EXPECT_TRUE(same_function(output_function(sky130.cell("sky130_fd_sc_hd__nor2_8"), "Y"),
                              output_function(sg13g2.cell("sg13g2_nor2_2"), "Y")));
    EXPECT_TRUE(same_function(output_function(sky130.cell("sky130_fd_sc_hd__a221oi_1"), "Y"),
                              output_function(sg13g2.cell("sg13g2_a221oi_1"), "Y")));

    const LibertyPin* z_sky = sky130.cell("sky130_fd_sc_hd__ebufn_4").pin("Z");
    const LibertyPin* z_ihp = sg13g2.cell("sg13g2_ebufn_4").pin("Z");
    ASSERT_NE(z_sky, nullptr);
    ASSERT_NE(z_ihp, nullptr);
    EXPECT_TRUE(same_function(parse_function(z_sky->function), parse_function(z_ihp->function)));
    EXPECT_TRUE(same_function(parse_function(z_sky->three_state), parse_function(z_ihp->three_state)));

    const LibertyFlipFlop& ff_sky = sky130.cell("sky130_fd_sc_hd__sdfxtp_1").ff;
    const LibertyFlipFlop& ff_ihp = sg13g2.cell("sg13g2_sdfrbpq_1").ff;
    ASSERT_TRUE(ff_sky.present);
    ASSERT_TRUE(ff_ihp.present);
    EXPECT_TRUE(same_function(parse_function(ff_sky.next_state), parse_function(ff_ihp.next_state)));
    EXPECT_TRUE(same_function(parse_function(ff_sky.clocked_on), parse_function(ff_ihp.clocked_on)));
    EXPECT_EQ(ff_sky.clear, "");
    EXPECT_FALSE(parse_function(ff_ihp.clear).eval({{"RESET_B", true}}));
}

}  // namespace
}  // namespace tact
