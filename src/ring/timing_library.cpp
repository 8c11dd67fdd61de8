// ---------------------------------------------------------------------------
// timing_library.cpp
// Ring cell timing groups, templates and table checks
// ---------------------------------------------------------------------------
#include "ring/timing_library.h"

#include "liberty/function.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>
#include <utility>

namespace tact {

namespace {

// Ten significant digits read back within 5e-10 of the value
std::string format_table(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

// Capacitances and areas keep the patch library's seven digits, so a pin
// reads the same in both files
std::string format_value(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.7g", value);
    return buffer;
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

std::string number_list(const std::vector<double>& values)
{
    std::string text;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (k > 0) text += ", ";
        text += format_table(values[k]);
    }
    return text;
}

[[noreturn]] void fail(const std::string& message)
{
    throw TimingLibraryError("timing library: " + message);
}

// Patch checks and the shared header keep their text under this library's name
[[noreturn]] void rethrow(const PatchLibraryError& error)
{
    std::string message = error.what();
    const std::string prefix = "patch library: ";
    if (message.compare(0, prefix.size(), prefix) == 0) message.erase(0, prefix.size());
    fail(message);
}

// Written in this order, which is the order of the sg13g2 libraries
std::array<std::pair<const char*, const LibertyTable*>, 4> tables_of(const TimingArcTables& arc)
{
    return {{{"cell_rise",       &arc.cell_rise},
             {"rise_transition", &arc.rise_transition},
             {"cell_fall",       &arc.cell_fall},
             {"fall_transition", &arc.fall_transition}}};
}

std::string template_name(const LibertyTable& table)
{
    return "tact_delay_" + std::to_string(table.index_1.size()) + "x" + std::to_string(table.index_2.size());
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

void check_text(const std::string& text, const std::string& what)
{
    if (text.empty()) fail(what + " is empty");
    if (text.find_first_of("\"\\\n\r") != std::string::npos)
        fail(what + " '" + text + "' holds a quote, backslash or line break");
}

const PatchPin* find_pin(const PatchCell& cell, const std::string& name)
{
    for (const PatchPin& pin : cell.pins)
        if (pin.name == name) return &pin;
    return nullptr;
}

bool is_input(const PatchPin& pin)
{
    return pin.direction == "input" || pin.direction == "inout";
}

std::string describe_arc(const std::string& cell, const TimingArcTables& arc)
{
    std::string where = "cell " + cell + " pin " + arc.output + " arc from " + arc.related_pin;
    if (!arc.when.empty()) where += " when " + arc.when;
    return where;
}

void check_index(const std::vector<double>& index, const std::string& what)
{
    if (index.empty()) fail(what + " is empty");
    for (std::size_t k = 0; k < index.size(); ++k) {
        const std::string entry = what + " entry " + std::to_string(k + 1);
        if (!std::isfinite(index[k]) || index[k] <= 0)
            fail(entry + " is " + format_table(index[k]) + ", expected a positive value");
        if (k > 0 && index[k] <= index[k - 1])
            fail(entry + " (" + format_table(index[k]) + ") does not exceed the entry before it (" +
                 format_table(index[k - 1]) + ")");
    }
}

// A delay may be negative, because with a slow input and a small load the
// output can cross its threshold before the input does. A transition may not.
void check_table(const LibertyTable& table, const std::string& where, bool delay)
{
    check_index(table.index_1, where + " index_1");
    check_index(table.index_2, where + " index_2");

    if (table.values.size() != table.index_1.size())
        fail(where + " has " + std::to_string(table.values.size()) + " rows of values for " +
             std::to_string(table.index_1.size()) + " index_1 entries");
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        const std::vector<double>& row = table.values[i];
        if (row.size() != table.index_2.size())
            fail(where + " row " + std::to_string(i + 1) + " has " + std::to_string(row.size()) + " values for " +
                 std::to_string(table.index_2.size()) + " index_2 entries");
        for (std::size_t j = 0; j < row.size(); ++j) {
            if (!std::isfinite(row[j]) || (!delay && row[j] <= 0))
                fail(where + " value at row " + std::to_string(i + 1) + " column " + std::to_string(j + 1) +
                     " is " + format_table(row[j]) + (delay ? ", expected a finite value" : ", expected a positive value"));
        }
    }
}

// The arc's state must pass the related pin's edge to the output with the
// given sense. A `when` that blocks the edge would give tables that no
// analysis ever looks up.
void check_sensitized(const PatchCell& cell, const TimingArcTables& arc, const PatchPin& output,
                      const std::string& where)
{
    std::vector<std::string> inputs;
    for (const PatchPin& pin : cell.pins)
        if (is_input(pin)) inputs.push_back(pin.name);
    if (inputs.size() > 16) fail(where + ": the cell has more than 16 inputs to enumerate");

    bool follows = false, inverts = false, blocked = false, holds = false;
    try {
        const BoolExpr function = parse_function(output.function);
        std::optional<BoolExpr> condition;
        if (!arc.when.empty()) condition = parse_function(arc.when);

        const unsigned long rows = 1ul << inputs.size();
        for (unsigned long row = 0; row < rows; ++row) {
            std::map<std::string, bool> levels;
            for (std::size_t k = 0; k < inputs.size(); ++k) levels[inputs[k]] = (row >> k) & 1u;
            if (levels[arc.related_pin]) continue;
            if (condition && !condition->eval(levels)) continue;
            holds = true;

            const bool low = function.eval(levels);
            levels[arc.related_pin] = true;
            const bool high = function.eval(levels);
            if (low == high) blocked = true;
            else if (high) follows = true;
            else inverts = true;
        }
    } catch (const FunctionError& error) {
        fail(where + ": " + error.what());
    }

    if (!holds) fail(where + ": the when condition holds in no state of the inputs");
    if (!arc.when.empty() && blocked)
        fail(where + ": the when condition leaves " + arc.output + " independent of " + arc.related_pin);
    if (!follows && !inverts) fail(where + ": " + arc.output + " does not depend on " + arc.related_pin);
    if (arc.timing_sense == "negative_unate" && follows)
        fail(where + ": negative_unate, but " + arc.output + " follows " + arc.related_pin);
    if (arc.timing_sense == "positive_unate" && inverts)
        fail(where + ": positive_unate, but " + arc.output + " inverts " + arc.related_pin);
}

void check_arc(const PatchCell& cell, const TimingArcTables& arc)
{
    const PatchPin* output = find_pin(cell, arc.output);
    if (!output || (output->direction != "output" && output->direction != "inout"))
        fail("cell " + cell.name + " has no output pin '" + arc.output + "' for the arc from " + arc.related_pin);
    if (output->function.empty())
        fail("cell " + cell.name + " pin " + arc.output + " has timing but no function");

    const std::string where = describe_arc(cell.name, arc);
    check_text(arc.related_pin, "cell " + cell.name + " pin " + arc.output + " related_pin");
    const PatchPin* related = find_pin(cell, arc.related_pin);
    if (!related || related == output || !is_input(*related))
        fail(where + ": " + arc.related_pin + " is not an input pin of the cell");

    if (arc.timing_sense != "negative_unate" && arc.timing_sense != "positive_unate" &&
        arc.timing_sense != "non_unate")
        fail(where + " has timing_sense '" + arc.timing_sense +
             "', expected negative_unate, positive_unate or non_unate");

    if (!arc.when.empty()) {
        check_text(arc.when, where + " when");
        try {
            for (const std::string& name : parse_function(arc.when).variables()) {
                const PatchPin* pin = find_pin(cell, name);
                if (!pin || !is_input(*pin) || name == arc.related_pin)
                    fail(where + ": when names " + name + ", which is not a side input of the arc");
            }
        } catch (const FunctionError& error) {
            fail(where + " when: " + error.what());
        }
    }
    if (!arc.sdf_cond.empty()) {
        check_text(arc.sdf_cond, where + " sdf_cond");
        if (arc.when.empty()) fail(where + " has an sdf_cond without a when");
    }
    check_sensitized(cell, arc, *output, where);

    for (const auto& [name, table] : tables_of(arc))
        check_table(*table, where + " " + name, std::string(name).rfind("cell_", 0) == 0);
}

// ---------------------------------------------------------------------------
// Groups
// ---------------------------------------------------------------------------

// One template per grid shape, indexed by the first table of that shape
void write_templates(std::ostream& out, const std::vector<const TimingCell*>& cells)
{
    std::set<std::string> written;
    for (const TimingCell* cell : cells) {
        for (const TimingArcTables& arc : cell->arcs) {
            for (const auto& [name, table] : tables_of(arc)) {
                const std::string shape = template_name(*table);
                if (!written.insert(shape).second) continue;
                out << "  lu_table_template (" << shape << ") {\n";
                out << "    variable_1 : input_net_transition;\n";
                out << "    variable_2 : total_output_net_capacitance;\n";
                out << "    index_1 (\"" << number_list(table->index_1) << "\");\n";
                out << "    index_2 (\"" << number_list(table->index_2) << "\");\n";
                out << "  }\n";
            }
        }
    }
}

void write_table(std::ostream& out, const char* name, const LibertyTable& table)
{
    out << "        " << name << " (" << template_name(table) << ") {\n";
    out << "          index_1 (\"" << number_list(table.index_1) << "\");\n";
    out << "          index_2 (\"" << number_list(table.index_2) << "\");\n";
    out << "          values ( \\\n";
    for (std::size_t k = 0; k < table.values.size(); ++k) {
        const bool last = k + 1 == table.values.size();
        out << "            \"" << number_list(table.values[k]) << (last ? "\" \\\n" : "\", \\\n");
    }
    out << "          );\n";
    out << "        }\n";
}

void write_timing(std::ostream& out, const TimingArcTables& arc)
{
    out << "      timing () {\n";
    out << "        related_pin : " << quoted(arc.related_pin) << ";\n";
    out << "        timing_sense : " << arc.timing_sense << ";\n";
    out << "        timing_type : combinational;\n";
    if (!arc.when.empty()) out << "        when : " << quoted(arc.when) << ";\n";
    if (!arc.sdf_cond.empty()) out << "        sdf_cond : " << quoted(arc.sdf_cond) << ";\n";
    for (const auto& [name, table] : tables_of(arc)) write_table(out, name, *table);
    out << "      }\n";
}

void write_pin(std::ostream& out, const PatchPin& pin, const std::vector<const TimingArcTables*>& arcs)
{
    out << "    pin (" << quoted(pin.name) << ") {\n";
    write_pin_attributes(out, pin);
    for (const TimingArcTables* arc : arcs) write_timing(out, *arc);
    out << "    }\n";
}

void write_cell(std::ostream& out, const TimingCell& timing)
{
    const PatchCell& cell = timing.cell;
    out << "\n  cell (" << quoted(cell.name) << ") {\n";
    out << "    area : " << format_value(cell.area) << ";\n";
    for (const PatchPin& pin : cell.pins) {
        std::vector<const TimingArcTables*> arcs;
        for (const TimingArcTables& arc : timing.arcs)
            if (arc.output == pin.name) arcs.push_back(&arc);
        write_pin(out, pin, arcs);
    }
    out << "  }\n";
}

}  // namespace

// ---------------------------------------------------------------------------
// Public interface
// ---------------------------------------------------------------------------

void check_timing_cell(const TimingCell& timing)
{
    const PatchCell& cell = timing.cell;
    try {
        check_patch_cell(cell);
    } catch (const PatchLibraryError& error) {
        rethrow(error);
    }
    if (cell.ff.present) fail("cell " + cell.name + " has an ff group, whose arcs are not combinational");
    if (timing.arcs.empty()) fail("cell " + cell.name + " has no timing arcs");

    std::set<std::tuple<std::string, std::string, std::string>> arcs;
    for (const TimingArcTables& arc : timing.arcs) {
        check_arc(cell, arc);
        if (!arcs.insert({arc.output, arc.related_pin, arc.when}).second)
            fail(describe_arc(cell.name, arc) + " is listed twice");
    }
}

void write_timing_liberty(std::ostream& out, const PatchHeader& header, const std::vector<TimingCell>& cells)
{
    // Cells by name, as in the patch library
    std::vector<const TimingCell*> sorted;
    std::set<std::string> names;
    for (const TimingCell& cell : cells) {
        check_timing_cell(cell);
        if (!names.insert(cell.cell.name).second) fail("cell " + cell.cell.name + " is listed twice");
        sorted.push_back(&cell);
    }
    std::sort(sorted.begin(), sorted.end(),
              [](const TimingCell* a, const TimingCell* b) { return a->cell.name < b->cell.name; });

    std::ostringstream text;
    try {
        write_liberty_header(text, header);
    } catch (const PatchLibraryError& error) {
        rethrow(error);
    }
    text << "\n";
    write_templates(text, sorted);
    for (const TimingCell* cell : sorted) write_cell(text, *cell);
    text << "}\n";

    out << text.str();
    if (!out) fail("write failed");
}

void write_timing_liberty(const std::string& path, const PatchHeader& header, const std::vector<TimingCell>& cells)
{
    std::ostringstream text;
    write_timing_liberty(text, header, cells);

    const std::filesystem::path target(path);
    std::error_code error;
    if (target.has_parent_path()) {
        std::filesystem::create_directories(target.parent_path(), error);
        if (error)
            throw TimingLibraryError(path + ": cannot create folder " + target.parent_path().string() + ": " +
                                     error.message());
    }

    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out) throw TimingLibraryError(path + ": cannot open for writing");
    out << text.str();
    out.close();
    if (!out) throw TimingLibraryError(path + ": write failed");
}

}  // namespace tact
