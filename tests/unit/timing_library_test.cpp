// ---------------------------------------------------------------------------
// timing_library_test.cpp
// Ring timing library round trip, checks and tool reads
// ---------------------------------------------------------------------------
#include "ring/timing_library.h"

#include "engine/kit.h"
#include "liberty/table.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "expect.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const char* const corner_name = "typ_1p20V_25C";

std::string case_path(const std::string& name)
{
    return std::string(TACT_CASES_DIR) + "/timing/" + name;
}

// ---------------------------------------------------------------------------
// Sample cells
// ---------------------------------------------------------------------------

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

PatchPin output(const std::string& name, const std::string& function)
{
    PatchPin pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = function;
    return pin;
}

// Indices and values carry more digits than a 1e-9 read back needs, and
// index_1 differs from index_2, so a table written with its axes swapped
// reads back wrong
LibertyTable grid(double base)
{
    LibertyTable table;
    table.index_1 = {0.0186123456789, 0.1740987654321, 1.2630135792468};
    table.index_2 = {0.0010246813579, 0.0390864213579, 0.3001357924680};
    for (std::size_t i = 0; i < 3; ++i) {
        std::vector<double> row;
        for (std::size_t j = 0; j < 3; ++j)
            row.push_back(base * (1 + 0.731 * static_cast<double>(i) + 2.417 * static_cast<double>(j)) +
                          1.234567891e-7 * static_cast<double>(3 * i + j));
        table.values.push_back(row);
    }
    return table;
}

TimingArcTables arc(const std::string& related, const std::string& when, double base)
{
    TimingArcTables result;
    result.output = "Y";
    result.related_pin = related;
    result.when = when;
    result.cell_rise = grid(base);
    result.rise_transition = grid(base * 0.61);
    result.cell_fall = grid(base * 0.93);
    result.fall_transition = grid(base * 0.47);
    return result;
}

TimingCell inverter()
{
    TimingCell timing;
    timing.cell.name = "sg13g2_inv_1";
    timing.cell.area = 5.4432;
    timing.cell.pins = {input("A", 0.00291234, 0.00284567), output("Y", "!A")};
    timing.arcs = {arc("A", "", 0.0205647123456)};
    return timing;
}

TimingCell a221oi()
{
    TimingCell timing;
    timing.cell.name = "sg13g2_a221oi_1";
    timing.cell.area = 14.5152;
    timing.cell.pins = {input("A1", 0.00301234, 0.00298765), input("A2", 0.00311111, 0.00302222),
                        input("B1", 0.00293333, 0.00294444), input("B2", 0.00305555, 0.00296666),
                        input("C1", 0.00327777, 0.00318888), output("Y", "!((A1*A2)+(B1*B2)+C1)")};
    timing.arcs = {arc("A1", "A2&!B1&!B2&!C1", 0.0312345987654)};
    timing.arcs[0].sdf_cond = "(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0)";
    return timing;
}

std::vector<TimingCell> ring_cells()
{
    return {inverter(), a221oi()};
}

const LibertyTiming* find_timing(const LibertyPin& pin, const TimingArcTables& arc)
{
    for (const LibertyTiming& timing : pin.timings)
        if (timing.related_pin == arc.related_pin && timing.when == arc.when) return &timing;
    return nullptr;
}

void expect_close(double read, double written, const std::string& what)
{
    EXPECT_LE(std::fabs(read - written), 1e-9 * std::fabs(written)) << what << ": " << read << " against " << written;
}

void expect_same_table(const std::optional<LibertyTable>& read, const LibertyTable& written, const std::string& what)
{
    ASSERT_TRUE(read.has_value()) << what << " was not read back";
    ASSERT_EQ(read->index_1.size(), written.index_1.size()) << what;
    ASSERT_EQ(read->index_2.size(), written.index_2.size()) << what;
    ASSERT_EQ(read->values.size(), written.values.size()) << what;
    for (std::size_t i = 0; i < written.index_1.size(); ++i)
        expect_close(read->index_1[i], written.index_1[i], what + " index_1");
    for (std::size_t j = 0; j < written.index_2.size(); ++j)
        expect_close(read->index_2[j], written.index_2[j], what + " index_2");
    for (std::size_t i = 0; i < written.values.size(); ++i) {
        ASSERT_EQ(read->values[i].size(), written.values[i].size()) << what;
        for (std::size_t j = 0; j < written.values[i].size(); ++j)
            expect_close(read->values[i][j], written.values[i][j], what + " values");
    }
}

int line_of(const std::string& text, std::size_t position)
{
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(position), '\n'));
}

std::string lower(std::string text)
{
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Lines that mention a warning or an error, whatever their case
std::string complaints(const std::string& log)
{
    std::istringstream lines(log);
    std::string line, found;
    while (std::getline(lines, line)) {
        const std::string folded = lower(line);
        if (folded.find("warning") != std::string::npos || folded.find("error") != std::string::npos)
            found += line + "\n";
    }
    return found;
}

std::string run_logged(const std::string& command, const fs::path& log, int& status)
{
    status = std::system((command + " > '" + log.string() + "' 2>&1").c_str());
    std::ifstream in(log);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// ---------------------------------------------------------------------------
// Fixture
// ---------------------------------------------------------------------------

class TimingLibrary : public ::testing::Test {
protected:
    void SetUp() override
    {
        const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sg13g2");
        shipped_ = read_liberty(kit.corner(corner_name).liberty, {});
        header_.library_name = std::string("tact_sg13g2_") + corner_name + "_timing";
        header_.generator_command = std::string("tact ring --kit sg13g2 --corner ") + corner_name;
        header_.shipped = &shipped_;
        header_.corner = corner_name;
    }

    std::string text(const std::vector<TimingCell>& cells) const
    {
        std::ostringstream out;
        write_timing_liberty(out, header_, cells);
        return out.str();
    }

    // Every part of `says` must be in the message
    void expect_rejected(const std::function<void(std::vector<TimingCell>&)>& change,
                         const std::vector<std::string>& says) const
    {
        std::vector<TimingCell> cells = ring_cells();
        change(cells);
        for (const TimingCell& cell : cells) {
            try {
                check_timing_cell(cell);
            } catch (const TimingLibraryError& error) {
                for (const std::string& part : says) EXPECT_TRUE(contains(error.what(), part)) << error.what();
                EXPECT_THROW(text(cells), TimingLibraryError);
                return;
            }
        }
        ADD_FAILURE() << "every cell passed, although one should fail with '" << says.front() << "'";
    }

    LibertyLibrary shipped_;
    PatchHeader    header_;
};

// ---------------------------------------------------------------------------
// Round trip
// ---------------------------------------------------------------------------

TEST_F(TimingLibrary, RoundTripKeepsEveryTable)
{
    const Scratch scratch("tact_timing_library");
    const std::string file = std::string("tact_sg13g2_") + corner_name + "_timing.lib";
    const std::string path = (scratch.path() / "lib" / "sg13g2" / corner_name / file).string();
    const std::vector<TimingCell> cells = ring_cells();
    write_timing_liberty(path, header_, cells);

    const LibertyLibrary lib = read_liberty(path);
    EXPECT_EQ(lib.name, header_.library_name);
    EXPECT_EQ(lib.time_unit, shipped_.time_unit);
    EXPECT_EQ(lib.capacitive_load_unit_text, shipped_.capacitive_load_unit_text);
    ASSERT_EQ(lib.operating_conditions.size(), 1u);
    EXPECT_EQ(lib.operating_conditions[0].name, std::string("sg13g2_stdcell_") + corner_name);
    ASSERT_EQ(lib.cells.size(), cells.size());

    for (const TimingCell& written : cells) {
        SCOPED_TRACE(written.cell.name);
        const LibertyCell& cell = lib.cell(written.cell.name);
        EXPECT_DOUBLE_EQ(cell.area, written.cell.area);
        ASSERT_EQ(cell.pins.size(), written.cell.pins.size());

        // Capacitances keep the patch library's seven digits
        for (std::size_t k = 0; k < written.cell.pins.size(); ++k) {
            const PatchPin& expected = written.cell.pins[k];
            const LibertyPin& pin = cell.pins[k];
            SCOPED_TRACE(expected.name);
            EXPECT_EQ(pin.name, expected.name);
            EXPECT_EQ(pin.direction, expected.direction);
            EXPECT_EQ(pin.function, expected.function);
            const auto check = [](const std::optional<double>& read, const std::optional<double>& value) {
                ASSERT_EQ(read.has_value(), value.has_value());
                if (value) {
                    EXPECT_LE(std::fabs(*read - *value), 1e-6 * *value) << *read << " against " << *value;
                }
            };
            check(pin.capacitance, expected.capacitance);
            check(pin.rise_capacitance, expected.rise_capacitance);
            check(pin.fall_capacitance, expected.fall_capacitance);
            if (expected.direction == "input") {
                EXPECT_TRUE(pin.timings.empty());
            }
        }

        const LibertyPin* y = cell.pin("Y");
        ASSERT_NE(y, nullptr);
        ASSERT_EQ(y->timings.size(), written.arcs.size());
        for (const TimingArcTables& arc : written.arcs) {
            SCOPED_TRACE(arc.related_pin + " " + arc.when);
            const LibertyTiming* timing = find_timing(*y, arc);
            ASSERT_NE(timing, nullptr);
            EXPECT_EQ(timing->timing_sense, arc.timing_sense);
            EXPECT_EQ(timing->timing_type, "combinational");
            expect_same_table(timing->cell_rise, arc.cell_rise, "cell_rise");
            expect_same_table(timing->cell_fall, arc.cell_fall, "cell_fall");
            expect_same_table(timing->rise_transition, arc.rise_transition, "rise_transition");
            expect_same_table(timing->fall_transition, arc.fall_transition, "fall_transition");
        }
    }
}

TEST_F(TimingLibrary, HeaderIsThePatchLibraryHeader)
{
    const std::string timing = text(ring_cells());

    std::vector<PatchCell> patch_cells;
    for (const TimingCell& cell : ring_cells()) patch_cells.push_back(cell.cell);
    std::ostringstream patch;
    write_patch_liberty(patch, header_, patch_cells);

    const std::string last = "default_operating_conditions";
    const std::size_t end = patch.str().find('\n', patch.str().find(last));
    ASSERT_NE(end, std::string::npos);
    EXPECT_EQ(timing.substr(0, end), patch.str().substr(0, end));
    EXPECT_EQ(timing.rfind("/* Generated by: tact ring --kit sg13g2 --corner typ_1p20V_25C */\n", 0), 0u);
    EXPECT_NE(timing.find("sdf_cond : \"(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0)\";"),
              std::string::npos);
}

TEST_F(TimingLibrary, OneTemplatePerShape)
{
    std::vector<TimingCell> cells = ring_cells();
    LibertyTable& narrow = cells[1].arcs[0].cell_fall;
    narrow.index_1 = {0.02, 0.4};
    narrow.index_2 = {0.0015, 0.01, 0.06, 0.25};
    narrow.values = {{0.031, 0.052, 0.11, 0.36}, {0.064, 0.087, 0.15, 0.41}};
    const std::string written = text(cells);

    const auto count = [&](const std::string& part) {
        std::size_t found = 0;
        for (std::size_t at = written.find(part); at != std::string::npos; at = written.find(part, at + 1)) ++found;
        return found;
    };
    EXPECT_EQ(count("lu_table_template ("), 2u);
    EXPECT_EQ(count("lu_table_template (tact_delay_3x3) {"), 1u);
    EXPECT_EQ(count("lu_table_template (tact_delay_2x4) {"), 1u);
    EXPECT_EQ(count("cell_fall (tact_delay_2x4) {"), 1u);
    EXPECT_EQ(count(" (tact_delay_3x3) {"), 8u);

    const LibertyLibrary lib = parse_liberty(written, "shapes.lib");
    const LibertyPin* y = lib.cell("sg13g2_a221oi_1").pin("Y");
    ASSERT_NE(y, nullptr);
    ASSERT_EQ(y->timings.size(), 1u);
    expect_same_table(y->timings[0].cell_fall, narrow, "cell_fall");
    expect_same_table(y->timings[0].cell_rise, cells[1].arcs[0].cell_rise, "cell_rise");
}

// ---------------------------------------------------------------------------
// Edges
// ---------------------------------------------------------------------------

// Two delays and two transitions, all four unequal. Each table holds its own
// value at the middle grid point and a slope around it.
struct EdgeValues {
    const char* name;
    double cell_rise, cell_fall, rise_transition, fall_transition;
};

void PrintTo(const EdgeValues& values, std::ostream* out) { *out << values.name; }

LibertyTable sloped(double middle)
{
    LibertyTable table = grid(1);
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            table.values[i][j] = middle * (1 + 0.25 * (static_cast<double>(i) - 1) + 0.125 * (static_cast<double>(j) - 1));
    return table;
}

class TimingLibraryEdges : public TimingLibrary, public ::testing::WithParamInterface<EdgeValues> {};

TEST_P(TimingLibraryEdges, MiddlePointOfEveryArc)
{
    const EdgeValues& given = GetParam();
    std::vector<TimingCell> cells = ring_cells();
    for (TimingCell& cell : cells) {
        for (TimingArcTables& arc : cell.arcs) {
            arc.cell_rise = sloped(given.cell_rise);
            arc.cell_fall = sloped(given.cell_fall);
            arc.rise_transition = sloped(given.rise_transition);
            arc.fall_transition = sloped(given.fall_transition);
        }
    }
    const LibertyLibrary lib = parse_liberty(text(cells), "edges.lib");

    const LibertyTable middle = grid(1);
    const double transition = middle.index_1[1];
    const double load = middle.index_2[1];
    for (const TimingCell& cell : cells) {
        const LibertyPin* y = lib.cell(cell.cell.name).pin("Y");
        ASSERT_NE(y, nullptr);
        for (const TimingArcTables& arc : cell.arcs) {
            SCOPED_TRACE(cell.cell.name + " from " + arc.related_pin);
            const LibertyTiming* timing = find_timing(*y, arc);
            ASSERT_NE(timing, nullptr);
            ASSERT_TRUE(timing->cell_rise && timing->cell_fall && timing->rise_transition && timing->fall_transition);
            expect_close(interpolate(*timing->cell_rise, transition, load).value, given.cell_rise, "cell_rise");
            expect_close(interpolate(*timing->cell_fall, transition, load).value, given.cell_fall, "cell_fall");
            expect_close(interpolate(*timing->rise_transition, transition, load).value, given.rise_transition,
                         "rise_transition");
            expect_close(interpolate(*timing->fall_transition, transition, load).value, given.fall_transition,
                         "fall_transition");
        }
    }
}

INSTANTIATE_TEST_SUITE_P(
    Orders, TimingLibraryEdges,
    ::testing::Values(EdgeValues{"RiseBelowFall", 0.0312345678901, 0.0478901234567, 0.0629876543210, 0.0813579246801},
                      EdgeValues{"FallBelowRise", 0.0478901234567, 0.0312345678901, 0.0813579246801, 0.0629876543210}),
    [](const ::testing::TestParamInfo<EdgeValues>& info) { return std::string(info.param.name); });

// ---------------------------------------------------------------------------
// Damaged text
// ---------------------------------------------------------------------------

// A short value in the third row of the a221oi cell_fall, on a continued
// line below its values attribute
class TimingLibraryDamage : public TimingLibrary {
protected:
    void SetUp() override
    {
        TimingLibrary::SetUp();
        std::vector<TimingCell> cells = ring_cells();
        cells[1].arcs[0].cell_fall.values[2][1] = 0.0731;
        written_ = text(cells);
        at_ = written_.find(", 0.0731, ");
        ASSERT_NE(at_, std::string::npos);
        ASSERT_EQ(written_.find(", 0.0731, ", at_ + 1), std::string::npos);

        line_ = line_of(written_, at_);
        const std::size_t begin = written_.rfind('\n', at_) + 1;
        const std::string row = written_.substr(begin, written_.find('\n', at_) - begin);
        ASSERT_EQ(row.find("values"), std::string::npos) << row;
        ASSERT_NO_THROW(parse_liberty(written_, "timing.lib"));
    }

    std::string written_;
    std::size_t at_ = 0;
    int         line_ = 0;
};

TEST_F(TimingLibraryDamage, GarbledValueNamesItsLine)
{
    std::string damaged = written_;
    damaged.replace(at_ + 2, 6, "0.01x3");
    const std::string message = error_of([&] { parse_liberty(damaged, "timing.lib"); });
    EXPECT_TRUE(contains(message, "timing.lib:" + std::to_string(line_) + ":")) << message;
    EXPECT_TRUE(contains(message, "0.01x3")) << message;
}

TEST_F(TimingLibraryDamage, MissingValueNamesItsLine)
{
    std::string damaged = written_;
    damaged.erase(at_ + 2, 8);
    const std::string message = error_of([&] { parse_liberty(damaged, "timing.lib"); });
    EXPECT_TRUE(contains(message, "timing.lib:" + std::to_string(line_) + ":")) << message;
    EXPECT_TRUE(contains(message, "do not match the index sizes 3 x 3")) << message;
}

struct DamagedFile {
    const char* file;
    int         line;
    const char* says;
};

void PrintTo(const DamagedFile& damaged, std::ostream* out) { *out << damaged.file; }

class TimingLibraryFiles : public ::testing::TestWithParam<DamagedFile> {};

TEST(TimingLibraryRows, UndamagedFileReads)
{
    const LibertyLibrary lib = read_liberty(case_path("rows_good.lib"));
    const LibertyPin* y = lib.cell("sg13g2_inv_1").pin("Y");
    ASSERT_NE(y, nullptr);
    ASSERT_EQ(y->timings.size(), 1u);
    ASSERT_TRUE(y->timings[0].cell_fall.has_value());
    EXPECT_DOUBLE_EQ(y->timings[0].cell_fall->values[2][1], 0.493);
}

TEST_P(TimingLibraryFiles, NamesFileAndLine)
{
    const DamagedFile& damaged = GetParam();
    const std::string message = error_of([&] { read_liberty(case_path(damaged.file)); });
    EXPECT_TRUE(contains(message, std::string(damaged.file) + ":" + std::to_string(damaged.line) + ":")) << message;
    EXPECT_TRUE(contains(message, damaged.says)) << message;
}

INSTANTIATE_TEST_SUITE_P(
    Rows, TimingLibraryFiles,
    ::testing::Values(DamagedFile{"garbled_value.lib", 61, "0.01x3"},
                      DamagedFile{"missing_value.lib", 42, "do not match"},
                      DamagedFile{"extra_row.lib",     49, "do not match"}),
    [](const ::testing::TestParamInfo<DamagedFile>& info) {
        const std::string name = info.param.file;
        return name.substr(0, name.find('.'));
    });

// ---------------------------------------------------------------------------
// Rejected cells
// ---------------------------------------------------------------------------

const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

TEST_F(TimingLibrary, NonIncreasingIndexFails)
{
    expect_rejected([](auto& cells) { auto& index = cells[1].arcs[0].cell_fall.index_1; index[2] = index[1]; },
                    {"cell sg13g2_a221oi_1 pin Y", "cell_fall index_1 entry 3"});
    expect_rejected([](auto& cells) { std::swap(cells[0].arcs[0].rise_transition.index_2[0],
                                                cells[0].arcs[0].rise_transition.index_2[1]); },
                    {"cell sg13g2_inv_1 pin Y", "rise_transition index_2 entry 2", "does not exceed"});
}

TEST_F(TimingLibrary, ShapeMismatchFails)
{
    expect_rejected([](auto& cells) { cells[0].arcs[0].cell_rise.values.pop_back(); },
                    {"cell sg13g2_inv_1 pin Y", "cell_rise has 2 rows"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].fall_transition.values[1].pop_back(); },
                    {"cell sg13g2_a221oi_1 pin Y", "fall_transition row 2 has 2 values"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].cell_rise.index_2.push_back(0.5); },
                    {"cell sg13g2_a221oi_1 pin Y", "cell_rise row 1 has 3 values for 4"});
}

TEST_F(TimingLibrary, NonFiniteValueFails)
{
    expect_rejected([](auto& cells) { cells[0].arcs[0].fall_transition.values[1][2] = not_a_number; },
                    {"cell sg13g2_inv_1 pin Y", "fall_transition value at row 2 column 3 is nan"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].cell_rise.values[0][0] = infinity; },
                    {"cell sg13g2_a221oi_1 pin Y", "cell_rise value at row 1 column 1 is inf"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].cell_fall.index_2[2] = not_a_number; },
                    {"cell sg13g2_a221oi_1 pin Y", "cell_fall index_2 entry 3 is nan"});
}

TEST_F(TimingLibrary, NegativeDelayIsWrittenAndReadBack)
{
    std::vector<TimingCell> cells = ring_cells();
    cells[0].arcs[0].cell_fall.values[2][0] = -0.0223;
    const LibertyLibrary back = parse_liberty(text(cells), "timing.lib");
    const LibertyPin* output = back.cell(cells[0].cell.name).pin("Y");
    ASSERT_TRUE(output);
    ASSERT_EQ(output->timings.size(), 1u);
    EXPECT_NEAR(output->timings[0].cell_fall->values[2][0], -0.0223, 1e-12);
}

// A delay may be negative or zero, a transition and an index may not
TEST_F(TimingLibrary, NonPositiveValueFails)
{
    expect_rejected([](auto& cells) { cells[0].arcs[0].fall_transition.values[0][0] = 0; },
                    {"cell sg13g2_inv_1 pin Y", "fall_transition value at row 1 column 1 is 0"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].rise_transition.values[2][2] = -0.01; },
                    {"cell sg13g2_a221oi_1 pin Y", "rise_transition value at row 3 column 3 is -0.01"});
    expect_rejected([](auto& cells) { cells[0].arcs[0].cell_rise.index_1[0] = 0; },
                    {"cell sg13g2_inv_1 pin Y", "cell_rise index_1 entry 1 is 0"});
}

TEST_F(TimingLibrary, MissingOutputPinFails)
{
    expect_rejected([](auto& cells) { cells[1].arcs[0].output = "Z"; },
                    {"cell sg13g2_a221oi_1 has no output pin 'Z'"});
    expect_rejected([](auto& cells) { cells[0].arcs[0].output = "A"; }, {"cell sg13g2_inv_1 has no output pin 'A'"});
}

TEST_F(TimingLibrary, RelatedPinMustBeAnInput)
{
    expect_rejected([](auto& cells) { cells[1].arcs[0].related_pin = "D"; },
                    {"cell sg13g2_a221oi_1 pin Y arc from D", "D is not an input pin"});
    expect_rejected([](auto& cells) { cells[0].arcs[0].related_pin = "Y"; },
                    {"cell sg13g2_inv_1 pin Y arc from Y", "Y is not an input pin"});
}

TEST_F(TimingLibrary, WhenMustPassTheEdge)
{
    expect_rejected([](auto& cells) { cells[1].arcs[0].when = "!A2&!B1&!B2&!C1"; },
                    {"cell sg13g2_a221oi_1 pin Y arc from A1", "leaves Y independent of A1"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].when = "A1&A2"; }, {"when names A1"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].when = "A2&!B1&!B2&!D1"; }, {"when names D1"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].when = "A2&!A2"; }, {"holds in no state"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].when = "A2&(B1"; }, {"cell sg13g2_a221oi_1 pin Y", "when"});
}

TEST_F(TimingLibrary, SenseMustMatchTheFunction)
{
    expect_rejected([](auto& cells) { cells[0].arcs[0].timing_sense = "positive_unate"; },
                    {"cell sg13g2_inv_1 pin Y arc from A", "Y inverts A"});
    expect_rejected([](auto& cells) { cells[0].arcs[0].timing_sense = "negative"; }, {"timing_sense 'negative'"});

    std::vector<TimingCell> cells = ring_cells();
    cells[0].arcs[0].timing_sense = "non_unate";
    EXPECT_NO_THROW(check_timing_cell(cells[0]));
}

TEST_F(TimingLibrary, PatchChecksStillApply)
{
    expect_rejected([](auto& cells) { cells[0].cell.pins[0].fall_capacitance.reset(); },
                    {"timing library: cell sg13g2_inv_1 pin A fall_capacitance"});
    expect_rejected([](auto& cells) { cells[1].arcs.push_back(cells[1].arcs[0]); }, {"is listed twice"});
    expect_rejected([](auto& cells) { cells[1].arcs.clear(); }, {"cell sg13g2_a221oi_1 has no timing arcs"});
    expect_rejected([](auto& cells) { cells[1].arcs[0].sdf_cond = "A2 == \"1\""; }, {"sdf_cond", "quote"});

    header_.shipped = nullptr;
    const std::string message = error_of([&] { text(ring_cells()); });
    EXPECT_TRUE(contains(message, "timing library: no shipped library")) << message;
}

// ---------------------------------------------------------------------------
// OpenSTA and Yosys
// ---------------------------------------------------------------------------

TEST_F(TimingLibrary, OpenStaReadsWithoutWarning)
{
    const Scratch scratch("tact_timing_library");
    const fs::path library = scratch.path() / "timing.lib";
    write_timing_liberty(library.string(), header_, ring_cells());

    const fs::path script = scratch.path() / "read.tcl";
    {
        std::ofstream out(script);
        out << "read_liberty {" << library.string() << "}\n";
        out << "puts \"tact_cells [llength [get_lib_cells */*]]\"\n";
    }
    int status = -1;
    const std::string log = run_logged("sta -no_init -no_splash -exit '" + script.string() + "'",
                                       scratch.path() / "sta.log", status);
    ASSERT_EQ(status, 0) << "sta failed or is not on PATH:\n" << log;
    EXPECT_EQ(complaints(log), "") << log;
    EXPECT_TRUE(contains(log, "tact_cells 2")) << log;
}

TEST_F(TimingLibrary, YosysReadsWithoutWarning)
{
    const Scratch scratch("tact_timing_library");
    const fs::path library = scratch.path() / "timing.lib";
    write_timing_liberty(library.string(), header_, ring_cells());

    int status = -1;
    const std::string log = run_logged("yosys -q -p \"read_liberty -lib " + library.string() + "\"",
                                       scratch.path() / "yosys.log", status);
    ASSERT_EQ(status, 0) << "yosys failed or is not on PATH:\n" << log;
    EXPECT_EQ(complaints(log), "") << log;

    // The quiet run prints nothing when it reads well, so a second run shows the cells
    const std::string count = run_logged("yosys -p \"read_liberty -lib " + library.string() + "\"",
                                         scratch.path() / "yosys_count.log", status);
    ASSERT_EQ(status, 0) << count;
    EXPECT_TRUE(contains(count, "Imported 2 cell types")) << count;
}

}  // namespace
}  // namespace tact
