// ---------------------------------------------------------------------------
// writer.cpp
// Patch Liberty header, cell and pin groups
// ---------------------------------------------------------------------------
#include "liberty/writer.h"

#include "liberty/function.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace tact {

namespace {

// Capacitances and areas keep seven significant digits
std::string format_value(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.7g", value);
    return buffer;
}

// Header values are copied, so they keep every digit the shipped file gave
std::string format_header(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

void check_text(const std::string& text, const std::string& what)
{
    if (text.empty()) throw PatchLibraryError("patch library: " + what + " is empty");
    if (text.find_first_of("\"\\\n\r") != std::string::npos)
        throw PatchLibraryError("patch library: " + what + " '" + text + "' holds a quote, backslash or line break");
}

void check_function(const std::string& text, const std::string& what)
{
    check_text(text, what);
    try {
        parse_function(text);
    } catch (const FunctionError& error) {
        throw PatchLibraryError("patch library: " + what + ": " + error.what());
    }
}

void check_capacitance(const std::optional<double>& value, const std::string& what)
{
    if (!value) throw PatchLibraryError("patch library: " + what + " is not set");
    if (!std::isfinite(*value) || *value <= 0)
        throw PatchLibraryError("patch library: " + what + " is " + format_value(*value) + ", expected a positive value");
}

// A range must hold the pin's own value of that edge
void check_range(const std::optional<std::pair<double, double>>& range, const std::optional<double>& value,
                 const std::string& what)
{
    if (!range) return;
    check_capacitance(range->first, what + " least");
    check_capacitance(range->second, what + " greatest");
    if (range->first > range->second)
        throw PatchLibraryError("patch library: " + what + " has its least value " + format_value(range->first) +
                                " above its greatest " + format_value(range->second));
    if (value && (*value < range->first || *value > range->second))
        throw PatchLibraryError("patch library: " + what + " (" + format_value(range->first) + ", " +
                                format_value(range->second) + ") does not hold the edge's own value " +
                                format_value(*value));
}

void check_pin(const PatchCell& cell, const PatchPin& pin)
{
    const std::string where = "cell " + cell.name + " pin " + pin.name;
    check_text(pin.name, "pin name in cell " + cell.name);

    const bool input = pin.direction == "input";
    const bool output = pin.direction == "output";
    const bool inout = pin.direction == "inout";
    if (!input && !output && !inout)
        throw PatchLibraryError("patch library: " + where + " has direction '" + pin.direction +
                         "', expected input, output or inout");

    if (input && !pin.function.empty())
        throw PatchLibraryError("patch library: " + where + " is an input with a function");
    if (input && !pin.three_state.empty())
        throw PatchLibraryError("patch library: " + where + " is an input with three_state");
    if (output) check_function(pin.function, where + " function");
    if (!pin.function.empty()) check_function(pin.function, where + " function");
    if (!pin.three_state.empty()) check_function(pin.three_state, where + " three_state");

    // Only pins measured as inputs carry capacitance
    const bool measured = input || inout || !pin.three_state.empty();
    if (measured) {
        check_capacitance(pin.capacitance, where + " capacitance");
        check_capacitance(pin.rise_capacitance, where + " rise_capacitance");
        check_capacitance(pin.fall_capacitance, where + " fall_capacitance");
        check_range(pin.rise_capacitance_range, pin.rise_capacitance, where + " rise_capacitance_range");
        check_range(pin.fall_capacitance_range, pin.fall_capacitance, where + " fall_capacitance_range");
    } else if (pin.capacitance || pin.rise_capacitance || pin.fall_capacitance || pin.rise_capacitance_range
               || pin.fall_capacitance_range) {
        throw PatchLibraryError("patch library: " + where + " is an output without three_state and carries a capacitance");
    }
}

}  // namespace

void check_patch_cell(const PatchCell& cell)
{
    check_text(cell.name, "cell name");
    if (!std::isfinite(cell.area) || cell.area <= 0)
        throw PatchLibraryError("patch library: cell " + cell.name + " has area " + format_value(cell.area) +
                         ", expected a positive value");
    if (cell.pins.empty()) throw PatchLibraryError("patch library: cell " + cell.name + " has no pins");

    std::set<std::string> names;
    for (const PatchPin& pin : cell.pins) {
        check_pin(cell, pin);
        if (!names.insert(pin.name).second)
            throw PatchLibraryError("patch library: cell " + cell.name + " lists pin " + pin.name + " twice");
    }

    if (cell.ff.present) {
        const std::string where = "cell " + cell.name + " ff";
        check_text(cell.ff.iq, where + " state name");
        check_text(cell.ff.iqn, where + " inverted state name");
        check_function(cell.ff.next_state, where + " next_state");
        check_function(cell.ff.clocked_on, where + " clocked_on");
        if (!cell.ff.clear.empty()) check_function(cell.ff.clear, where + " clear");
        if (!cell.ff.preset.empty()) check_function(cell.ff.preset, where + " preset");
    }
}

namespace {

const LibertyLibrary::OperatingConditions& corner_conditions(const PatchHeader& header)
{
    const LibertyLibrary& shipped = *header.shipped;
    const std::string& wanted = header.corner.empty() ? shipped.default_operating_conditions : header.corner;
    if (wanted.empty())
        throw PatchLibraryError("patch library: no corner given and " + shipped.path +
                         " has no default_operating_conditions");

    const std::string suffix = "_" + wanted;
    const LibertyLibrary::OperatingConditions* match = nullptr;
    for (const auto& conditions : shipped.operating_conditions) {
        const std::string& name = conditions.name;
        const bool same = name == wanted;
        const bool ends = name.size() > suffix.size() &&
                          name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0;
        if (!same && !ends) continue;
        if (match)
            throw PatchLibraryError("patch library: corner " + wanted + " matches operating_conditions " +
                             match->name + " and " + name + " in " + shipped.path);
        match = &conditions;
    }
    if (!match)
        throw PatchLibraryError("patch library: " + shipped.path + " has no operating_conditions for corner " + wanted);
    return *match;
}

// ---------------------------------------------------------------------------
// Groups
// ---------------------------------------------------------------------------

void write_pin(std::ostream& out, const PatchPin& pin)
{
    out << "    pin (" << quoted(pin.name) << ") {\n";
    write_pin_attributes(out, pin);
    out << "    }\n";
}

void write_cell(std::ostream& out, const PatchCell& cell)
{
    out << "\n  cell (" << quoted(cell.name) << ") {\n";
    out << "    area : " << format_value(cell.area) << ";\n";

    if (cell.ff.present) {
        const LibertyFlipFlop& ff = cell.ff;
        out << "    ff (" << quoted(ff.iq) << ", " << quoted(ff.iqn) << ") {\n";
        out << "      next_state : " << quoted(ff.next_state) << ";\n";
        out << "      clocked_on : " << quoted(ff.clocked_on) << ";\n";
        if (!ff.clear.empty()) out << "      clear : " << quoted(ff.clear) << ";\n";
        if (!ff.preset.empty()) out << "      preset : " << quoted(ff.preset) << ";\n";
        out << "    }\n";
    }

    for (const PatchPin& pin : cell.pins) write_pin(out, pin);
    out << "  }\n";
}

}  // namespace

// ---------------------------------------------------------------------------
// Public interface
// ---------------------------------------------------------------------------

void write_liberty_header(std::ostream& out, const PatchHeader& header)
{
    if (!header.shipped) throw PatchLibraryError("patch library: no shipped library given for the header");
    check_text(header.library_name, "library name");
    check_text(header.generator_command, "generator command");
    if (header.generator_command.find("*/") != std::string::npos)
        throw PatchLibraryError("patch library: generator command holds '*/'");

    const LibertyLibrary& shipped = *header.shipped;
    const Thresholds& t = shipped.thresholds;
    const auto& conditions = corner_conditions(header);

    out << "/* Generated by: " << header.generator_command << " */\n";
    out << "library (" << quoted(header.library_name) << ") {\n";
    out << "  delay_model : table_lookup;\n";

    // Units
    const std::pair<const char*, const std::string*> units[] = {
        {"time_unit",               &shipped.time_unit},
        {"voltage_unit",            &shipped.voltage_unit},
        {"current_unit",            &shipped.current_unit},
        {"pulling_resistance_unit", &shipped.pulling_resistance_unit},
        {"leakage_power_unit",      &shipped.leakage_power_unit},
    };
    for (const auto& [name, value] : units) {
        if (!value->empty()) out << "  " << name << " : " << quoted(*value) << ";\n";
    }
    out << "  capacitive_load_unit (" << shipped.capacitive_load_unit_text << ");\n";

    // Thresholds
    const std::pair<const char*, double> values[] = {
        {"input_threshold_pct_rise",      t.input_rise},
        {"input_threshold_pct_fall",      t.input_fall},
        {"output_threshold_pct_rise",     t.output_rise},
        {"output_threshold_pct_fall",     t.output_fall},
        {"slew_lower_threshold_pct_rise", t.slew_lower_rise},
        {"slew_lower_threshold_pct_fall", t.slew_lower_fall},
        {"slew_upper_threshold_pct_rise", t.slew_upper_rise},
        {"slew_upper_threshold_pct_fall", t.slew_upper_fall},
        {"nom_process",                   shipped.nom_process},
        {"nom_temperature",               shipped.nom_temperature},
        {"nom_voltage",                   shipped.nom_voltage},
    };
    for (const auto& [name, value] : values) out << "  " << name << " : " << format_header(value) << ";\n";

    // Operating conditions
    out << "  operating_conditions (" << quoted(conditions.name) << ") {\n";
    out << "    process : " << format_header(conditions.process) << ";\n";
    out << "    temperature : " << format_header(conditions.temperature) << ";\n";
    out << "    voltage : " << format_header(conditions.voltage) << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << quoted(conditions.name) << ";\n";
}

// ---------------------------------------------------------------------------
// Pin attributes
// ---------------------------------------------------------------------------
void write_pin_attributes(std::ostream& out, const PatchPin& pin)
{
    out << "      direction : " << pin.direction << ";\n";
    if (pin.clock) out << "      clock : true;\n";
    if (!pin.function.empty()) out << "      function : " << quoted(pin.function) << ";\n";
    if (!pin.three_state.empty()) out << "      three_state : " << quoted(pin.three_state) << ";\n";
    if (pin.capacitance) out << "      capacitance : " << format_value(*pin.capacitance) << ";\n";
    if (pin.rise_capacitance) out << "      rise_capacitance : " << format_value(*pin.rise_capacitance) << ";\n";
    if (pin.fall_capacitance) out << "      fall_capacitance : " << format_value(*pin.fall_capacitance) << ";\n";
    if (pin.rise_capacitance_range)
        out << "      rise_capacitance_range (" << format_value(pin.rise_capacitance_range->first) << ", "
            << format_value(pin.rise_capacitance_range->second) << ");\n";
    if (pin.fall_capacitance_range)
        out << "      fall_capacitance_range (" << format_value(pin.fall_capacitance_range->first) << ", "
            << format_value(pin.fall_capacitance_range->second) << ");\n";
}

void write_patch_liberty(std::ostream& out, const PatchHeader& header, const std::vector<PatchCell>& cells)
{
    // Cells by name, so the file is the same for the same cells in any order
    std::vector<const PatchCell*> sorted;
    std::set<std::string> names;
    for (const PatchCell& cell : cells) {
        check_patch_cell(cell);
        if (!names.insert(cell.name).second)
            throw PatchLibraryError("patch library: cell " + cell.name + " is listed twice");
        sorted.push_back(&cell);
    }
    std::sort(sorted.begin(), sorted.end(),
              [](const PatchCell* a, const PatchCell* b) { return a->name < b->name; });

    std::ostringstream text;
    write_liberty_header(text, header);
    for (const PatchCell* cell : sorted) write_cell(text, *cell);
    text << "}\n";

    out << text.str();
    if (!out) throw PatchLibraryError("patch library: write failed");
}

void write_patch_liberty(const std::string& path, const PatchHeader& header, const std::vector<PatchCell>& cells)
{
    std::ostringstream text;
    write_patch_liberty(text, header, cells);

    const std::filesystem::path target(path);
    std::error_code error;
    if (target.has_parent_path()) {
        std::filesystem::create_directories(target.parent_path(), error);
        if (error)
            throw PatchLibraryError(path + ": cannot create folder " + target.parent_path().string() + ": " + error.message());
    }

    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out) throw PatchLibraryError(path + ": cannot open for writing");
    out << text.str();
    out.close();
    if (!out) throw PatchLibraryError(path + ": write failed");
}

}  // namespace tact
