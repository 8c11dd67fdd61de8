// ---------------------------------------------------------------------------
// findings.cpp
// Pin edge findings against the shipped Liberty
// ---------------------------------------------------------------------------
#include "audit/findings.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "audit/text_table.h"

namespace tact {

namespace {

std::string femto(const std::optional<double>& value)
{
    return value ? fmt::format("{:.3f}", *value * 1e15) : std::string("n/d");
}

}  // namespace

// ---------------------------------------------------------------------------
// JSON
// ---------------------------------------------------------------------------
void to_json(nlohmann::json& out, const Finding& finding)
{
    out = {{"kit", finding.kit},         {"corner", finding.corner},   {"cell", finding.cell},
           {"pin", finding.pin},         {"edge", edge_name(finding.edge)},
           {"shipped_attribute", finding.shipped_attribute},
           {"state", finding.state},     {"counterpart", finding.counterpart},
           {"shipped", finding.shipped}, {"c_delay", finding.c_delay}, {"c_slew", finding.c_slew},
           {"error", finding.error},     {"from_sensitizing", finding.from_sensitizing},
           {"delay_shift", finding.delay_shift}, {"shift_extrapolated", finding.shift_extrapolated}};
    out["ties"] = nlohmann::json::object();
    for (const auto& [pin, high] : finding.ties) out["ties"][pin] = high ? 1 : 0;
    out["miller_note"] = finding.miller_note;
    out["note"] = finding.note;
    out["miller_delay"] = finding.miller_delay ? nlohmann::json(*finding.miller_delay) : nlohmann::json();
    out["miller_slew"] = finding.miller_slew ? nlohmann::json(*finding.miller_slew) : nlohmann::json();
}

void from_json(const nlohmann::json& in, Finding& finding)
{
    auto text = [&](const char* key) {
        if (!in.contains(key) || !in.at(key).is_string())
            throw std::runtime_error(fmt::format("finding has no text field '{}'", key));
        return in.at(key).get<std::string>();
    };
    auto value = [&](const char* key) {
        if (!in.contains(key) || !in.at(key).is_number())
            throw std::runtime_error(fmt::format("finding has no number field '{}'", key));
        return in.at(key).get<double>();
    };
    auto optional = [&](const char* key) -> std::optional<double> {
        if (!in.contains(key)) throw std::runtime_error(fmt::format("finding has no field '{}'", key));
        if (in.at(key).is_null()) return std::nullopt;
        if (!in.at(key).is_number()) throw std::runtime_error(fmt::format("finding field '{}' is no number", key));
        return in.at(key).get<double>();
    };
    finding.kit = text("kit");
    finding.corner = text("corner");
    finding.cell = text("cell");
    finding.pin = text("pin");
    finding.edge = parse_edge(text("edge"));
    finding.state = text("state");
    finding.counterpart = text("counterpart");
    if (!in.contains("ties") || !in.at("ties").is_object())
        throw std::runtime_error("finding has no object field 'ties'");
    for (const auto& [pin, level] : in.at("ties").items()) {
        if (!level.is_number_integer() || (level != 0 && level != 1))
            throw std::runtime_error(fmt::format("finding field 'ties' gives pin {} a level other than 0 or 1", pin));
        finding.ties[pin] = level == 1;
    }
    finding.shipped_attribute = text("shipped_attribute");
    finding.miller_note = text("miller_note");
    finding.note = text("note");
    finding.shipped = value("shipped");
    finding.c_delay = value("c_delay");
    finding.c_slew = value("c_slew");
    finding.error = value("error");
    finding.miller_delay = optional("miller_delay");
    finding.miller_slew = optional("miller_slew");
    if (!in.contains("from_sensitizing") || !in.at("from_sensitizing").is_boolean())
        throw std::runtime_error("finding has no flag 'from_sensitizing'");
    finding.from_sensitizing = in.at("from_sensitizing").get<bool>();
    finding.delay_shift = value("delay_shift");
    if (!in.contains("shift_extrapolated") || !in.at("shift_extrapolated").is_boolean())
        throw std::runtime_error("finding has no flag 'shift_extrapolated'");
    finding.shift_extrapolated = in.at("shift_extrapolated").get<bool>();
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------
std::string edge_attribute(Edge edge, const std::string& named)
{
    if (!named.empty()) return named;
    return edge == Edge::Rise ? "rise_capacitance" : "fall_capacitance";
}

double pin_attribute(const LibertyLibrary& library, const std::string& cell, const std::string& pin,
                     const std::string& attribute)
{
    const LibertyPin* found = library.cell(cell).pin(pin);
    if (!found) throw std::runtime_error(fmt::format("{}: {} has no pin {}", library.path, cell, pin));
    const std::optional<double>* value = nullptr;
    if (attribute == "capacitance") value = &found->capacitance;
    if (attribute == "rise_capacitance") value = &found->rise_capacitance;
    if (attribute == "fall_capacitance") value = &found->fall_capacitance;
    if (!value) throw std::runtime_error(fmt::format("'{}' is not a pin capacitance attribute", attribute));
    if (!*value)
        throw std::runtime_error(fmt::format("{}:{}: {} pin {} has no {}, and the kit description names no other "
                                             "attribute for it", library.path, found->line, cell, pin, attribute));
    if (!(**value > 0))
        throw std::runtime_error(fmt::format("{}:{}: {} pin {} has a {} that is not positive", library.path,
                                             found->line, cell, pin, attribute));
    return **value * library.capacitive_load_unit_farads;
}

double edge_capacitance(const LibertyLibrary& library, const std::string& cell, const std::string& pin, Edge edge)
{
    return pin_attribute(library, cell, pin, edge_attribute(edge));
}

Finding make_finding(const PinEdgeValue& value, const LibertyLibrary& shipped, const std::string& counterpart,
                     const std::string& attribute)
{
    Finding finding;
    finding.kit = value.kit;
    finding.corner = value.corner;
    finding.cell = value.cell;
    finding.pin = value.pin;
    finding.edge = value.edge;
    finding.state = value.state;
    finding.counterpart = counterpart;
    finding.shipped_attribute = attribute;
    finding.shipped = pin_attribute(shipped, value.cell, value.pin, attribute);
    finding.c_delay = value.c_delay;
    finding.c_slew = value.c_slew;
    finding.error = (value.c_delay - finding.shipped) / finding.shipped;
    finding.miller_delay = value.miller_delay;
    finding.miller_slew = value.miller_slew;
    finding.from_sensitizing = value.from_sensitizing;
    finding.miller_note = value.miller_note;
    finding.note = value.note;
    return finding;
}

CounterpartRow counterpart_row(const Counterpart& counterpart, const std::string& other_library)
{
    const std::string ties = ties_text(counterpart.ties);
    return {counterpart.cell, counterpart.name.empty() ? "none" : counterpart.name, ties.empty() ? "-" : ties,
            match_text(counterpart, other_library)};
}

double median_absolute_error(const std::vector<double>& errors)
{
    if (errors.empty()) throw std::runtime_error("no pin edge to take a median over");
    std::vector<double> sorted;
    for (double error : errors) {
        if (!std::isfinite(error)) throw std::runtime_error("an error figure is not finite");
        sorted.push_back(std::fabs(error));
    }
    std::sort(sorted.begin(), sorted.end());
    const size_t n = sorted.size();
    return n % 2 ? sorted[n / 2] : 0.5 * (sorted[n / 2 - 1] + sorted[n / 2]);
}

namespace {

Medians medians_of(const std::vector<Finding>& findings, double (*error_of)(const Finding&))
{
    std::vector<double> all, rise, fall;
    for (const auto& finding : findings) {
        all.push_back(error_of(finding));
        (finding.edge == Edge::Rise ? rise : fall).push_back(error_of(finding));
    }
    Medians medians;
    medians.overall = median_absolute_error(all);
    medians.rise = median_absolute_error(rise);
    medians.fall = median_absolute_error(fall);
    medians.count = all.size();
    medians.rise_count = rise.size();
    medians.fall_count = fall.size();
    return medians;
}

}  // namespace

Medians kit_medians(const std::vector<Finding>& findings)
{
    return medians_of(findings, [](const Finding& finding) { return finding.error; });
}

Medians slew_medians(const std::vector<Finding>& findings)
{
    return medians_of(findings, [](const Finding& finding) { return finding.slew_error(); });
}

// ---------------------------------------------------------------------------
// Writers
// ---------------------------------------------------------------------------
void write_findings_text(std::ostream& out, const std::vector<Finding>& findings, const Medians& medians,
                         const Medians& slew, const std::vector<CounterpartRow>& counterparts)
{
    using Align = TextTable::Align;
    TextTable table;
    for (const char* header : {"kit", "cell", "pin", "edge", "state"}) table.column(header, Align::Left);
    table.column("shipped_fF", Align::Right);
    table.column("attribute", Align::Left);
    for (const char* header :
         {"C_delay_fF", "C_slew_fF", "error_%", "C_slew_error_%", "Miller_d_fF", "Miller_s_fF", "shift_ps"})
        table.column(header, Align::Right);
    table.column("counterpart", Align::Left);
    table.column("note", Align::Left);

    bool negative = false;
    for (const auto& f : findings) {
        negative = negative || (f.miller_delay && *f.miller_delay < 0) || (f.miller_slew && *f.miller_slew < 0);
        std::string note = f.note;
        if (!f.miller_note.empty()) note += (note.empty() ? "" : "; ") + ("Miller n/d: " + f.miller_note);
        table.row({f.kit, f.cell, f.pin, edge_name(f.edge), f.state.empty() ? "-" : f.state,
                   fmt::format("{:.3f}", f.shipped * 1e15), f.shipped_attribute,
                   fmt::format("{:.3f}", f.c_delay * 1e15), fmt::format("{:.3f}", f.c_slew * 1e15),
                   fmt::format("{:+.1f}", 100 * f.error), fmt::format("{:+.1f}", 100 * f.slew_error()),
                   femto(f.miller_delay), femto(f.miller_slew),
                   fmt::format("{:.2f}{}", f.delay_shift * 1e12, f.shift_extrapolated ? "*" : ""),
                   f.counterpart.empty() ? "none" : f.counterpart, note.empty() ? "-" : note});
    }
    table.write(out);

    out << "\nattribute names the shipped Liberty attribute that the edge is compared with. error_% is the\n"
           "written C_delay against the shipped value, and the kit median is taken over it. C_slew_error_% is\n"
           "C_slew against the shipped value, reported and not judged. Miller_d_fF and Miller_s_fF are the\n"
           "Miller parts in the delay and slew windows. n/d marks a part that is not defined, and the note\n"
           "gives the reason. shift_ps is the driver's fanout-of-one delay with C_delay less that with the\n"
           "shipped value, from the driver's shipped cell_rise or cell_fall table; * marks a value\n"
           "extrapolated beyond the table.\n";
    if (negative)
        out << "A negative Miller part means that a holding state drew more charge than the written\n"
               "sensitizing state, for example through an internal node that switches only when the output\n"
               "is held. The written value is still the largest C_delay over the sensitizing states.\n";
    out << "\n";
    out << fmt::format("Kit median absolute error  {:6.2f} %  over {} pin edges\n", 100 * medians.overall,
                       medians.count);
    out << fmt::format("  rising edges             {:6.2f} %  over {}\n", 100 * medians.rise, medians.rise_count);
    out << fmt::format("  falling edges            {:6.2f} %  over {}\n", 100 * medians.fall, medians.fall_count);
    out << "\nC_slew median absolute error, reported and not judged\n";
    out << fmt::format("  all edges                {:6.2f} %  over {} pin edges\n", 100 * slew.overall, slew.count);
    out << fmt::format("  rising edges             {:6.2f} %  over {}\n", 100 * slew.rise, slew.rise_count);
    out << fmt::format("  falling edges            {:6.2f} %  over {}\n", 100 * slew.fall, slew.fall_count);

    if (counterparts.empty()) return;
    TextTable pairs;
    for (const char* header : {"cell", "counterpart", "ties", "match"}) pairs.column(header, Align::Left);
    for (const auto& row : counterparts) pairs.row({row.cell, row.counterpart, row.ties, row.match});
    out << "\nCounterparts by function\n";
    pairs.write(out);
    out << "\nties gives the level of each pin that only one cell of the pair has.\n";
}

void write_findings_csv(std::ostream& out, const std::vector<Finding>& findings)
{
    out << "kit,corner,cell,pin,edge,state,counterpart,ties,shipped_attribute,shipped_ff,c_delay_ff,c_slew_ff,"
           "error_pct,slew_error_pct,miller_delay_ff,miller_slew_ff,delay_shift_ps,shift_extrapolated,miller_note,note\n";
    auto field = [](const std::string& text) {
        if (text.find_first_of(",\"\n") == std::string::npos) return text;
        std::string quoted = "\"";
        for (char c : text) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
        return quoted + "\"";
    };
    auto optional = [](const std::optional<double>& value) {
        return value ? fmt::format("{:.5f}", *value * 1e15) : std::string();
    };
    for (const auto& f : findings)
        out << fmt::format("{},{},{},{},{},{},{},{},{},{:.5f},{:.5f},{:.5f},{:.3f},{:.3f},{},{},{:.4f},{},{},{}\n", f.kit,
                           f.corner, f.cell, f.pin, edge_name(f.edge), f.state, f.counterpart, ties_text(f.ties),
                           f.shipped_attribute, f.shipped * 1e15, f.c_delay * 1e15, f.c_slew * 1e15, 100 * f.error,
                           100 * f.slew_error(), optional(f.miller_delay), optional(f.miller_slew), f.delay_shift * 1e12,
                           f.shift_extrapolated ? 1 : 0, field(f.miller_note), field(f.note));
}

// ---------------------------------------------------------------------------
// States of the flip-flops
// ---------------------------------------------------------------------------
void write_state_table(std::ostream& out, const std::vector<StateRow>& rows)
{
    if (rows.empty()) return;
    using Align = TextTable::Align;
    TextTable table;
    for (const char* header : {"cell", "pin", "edge", "state", "class"}) table.column(header, Align::Left);
    table.column("C_delay_fF", Align::Right);
    table.column("C_slew_fF", Align::Right);
    table.column("written", Align::Left);
    for (const auto& row : rows)
        table.row({row.cell, row.pin, edge_name(row.edge), row.state, class_name(row.state_class),
                   fmt::format("{:.3f}", row.c_delay * 1e15), fmt::format("{:.3f}", row.c_slew * 1e15),
                   row.written ? "*" : ""});
    out << "\nEvery measured state of the flip-flop pin edges. IQ is the state stored before the edge, and\n"
           "the state marked * gives the written value, the largest C_delay where no state switches an output.\n\n";
    table.write(out);
}

}  // namespace tact
