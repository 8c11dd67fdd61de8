// ---------------------------------------------------------------------------
// match.cpp
// Counterpart of a cell in the other kit
// ---------------------------------------------------------------------------
#include "audit/match.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <vector>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "liberty/function.h"

namespace tact {

namespace {

struct Output {
    BoolExpr function;
    std::optional<BoolExpr> three_state;
};

// A cell as the matcher sees it, with every function parsed
struct Shape {
    std::string name, file;
    int line = 0;
    std::set<std::string> inputs;
    std::map<std::string, Output> outputs;
    bool flip_flop = false;
    std::string state, inverted_state;
    BoolExpr next_state, clocked_on;
    std::optional<BoolExpr> clear, preset;
    std::string not_plain;   // why the cell cannot be matched
};

class ShapeReader {
public:
    ShapeReader(const LibertyCell& cell, const std::string& file) : cell_(cell)
    {
        shape_.name = cell.name;
        shape_.file = file;
        shape_.line = cell.line;
    }

    Shape read()
    {
        for (const LibertyPin& pin : cell_.pins) {
            if (pin.direction == "input") shape_.inputs.insert(pin.name);
            if (pin.direction == "inout") refuse("pin " + pin.name + " is inout");
        }
        known_ = shape_.inputs;

        const LibertyFlipFlop& ff = cell_.ff;
        if (ff.present) {
            shape_.flip_flop = true;
            shape_.state = ff.iq;
            shape_.inverted_state = ff.iqn;
            known_.insert(ff.iq);
            known_.insert(ff.iqn);
            if (ff.next_state.empty() || ff.clocked_on.empty()) refuse("its ff group lacks next_state or clocked_on");
            if (!ff.next_state.empty()) shape_.next_state = parse(ff.next_state, "next_state", cell_.line);
            if (!ff.clocked_on.empty()) shape_.clocked_on = parse(ff.clocked_on, "clocked_on", cell_.line);
            if (!ff.clear.empty()) shape_.clear = parse(ff.clear, "clear", cell_.line);
            if (!ff.preset.empty()) shape_.preset = parse(ff.preset, "preset", cell_.line);
        }

        for (const LibertyPin& pin : cell_.pins) {
            if (pin.direction != "output") continue;
            Output output;
            if (pin.function.empty())
                refuse("output " + pin.name + " has no function");
            else
                output.function = parse(pin.function, "pin " + pin.name + " function", pin.line);
            if (!pin.three_state.empty())
                output.three_state = parse(pin.three_state, "pin " + pin.name + " three_state", pin.line);
            shape_.outputs.emplace(pin.name, output);
        }
        if (shape_.outputs.empty()) refuse("it has no output");
        return shape_;
    }

private:
    void refuse(const std::string& reason)
    {
        if (shape_.not_plain.empty()) shape_.not_plain = reason;
    }

    // A name that is neither an input nor the flip-flop state belongs to a
    // latch or a statetable, which the reader does not keep
    BoolExpr parse(const std::string& text, const std::string& what, int line)
    {
        BoolExpr expr;
        try {
            expr = parse_function(text);
        } catch (const FunctionError& error) {
            throw MatchError(fmt::format("{}:{}: cell {} {}: {}", shape_.file, line, cell_.name, what, error.what()));
        }
        for (const std::string& name : expr.variables())
            if (!known_.count(name))
                refuse(what + " uses " + name + ", which is neither an input nor a flip-flop state");
        return expr;
    }

    const LibertyCell& cell_;
    Shape shape_;
    std::set<std::string> known_;
};

Shape shape_of(const LibertyCell& cell, const std::string& file)
{
    return ShapeReader(cell, file).read();
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------
std::map<std::string, bool> values_of(const Shape& shape, const std::map<std::string, bool>& levels, bool state)
{
    std::map<std::string, bool> values;
    for (const std::string& pin : shape.inputs) values[pin] = levels.at(pin);
    if (shape.flip_flop) {
        values[shape.state] = state;
        values[shape.inverted_state] = !state;
    }
    return values;
}

bool level(const std::optional<BoolExpr>& expr, const std::map<std::string, bool>& values)
{
    return expr && expr->eval(values);
}

bool equal_under(const Shape& a, const Shape& b, const std::vector<std::string>& shared,
                 const std::map<std::string, bool>& ties)
{
    std::map<std::string, bool> levels = ties;
    const std::size_t rows = std::size_t{1} << shared.size();
    for (std::size_t row = 0; row < rows; ++row) {
        for (std::size_t k = 0; k < shared.size(); ++k) levels[shared[k]] = (row >> k) & 1U;

        for (const bool state : {false, true}) {
            if (state && !a.flip_flop) break;
            const auto va = values_of(a, levels, state);
            const auto vb = values_of(b, levels, state);
            for (const auto& [name, output] : a.outputs) {
                const Output& twin = b.outputs.at(name);
                if (output.function.eval(va) != twin.function.eval(vb)) return false;
                if (level(output.three_state, va) != level(twin.three_state, vb)) return false;
            }
            if (!a.flip_flop) continue;
            if (a.next_state.eval(va) != b.next_state.eval(vb)) return false;
            if (a.clocked_on.eval(va) != b.clocked_on.eval(vb)) return false;
            if (level(a.clear, va) != level(b.clear, vb)) return false;
            if (level(a.preset, va) != level(b.preset, vb)) return false;
        }
    }
    return true;
}

std::optional<std::map<std::string, bool>> compare(const Shape& a, const Shape& b)
{
    if (!a.not_plain.empty() || !b.not_plain.empty()) return std::nullopt;
    if (a.flip_flop != b.flip_flop) return std::nullopt;

    if (a.outputs.size() != b.outputs.size()) return std::nullopt;
    for (const auto& [name, output] : a.outputs) {
        const auto twin = b.outputs.find(name);
        if (twin == b.outputs.end()) return std::nullopt;
        if (output.three_state.has_value() != twin->second.three_state.has_value()) return std::nullopt;
    }

    // one cell's inputs hold every input of the other
    const bool a_within = std::includes(b.inputs.begin(), b.inputs.end(), a.inputs.begin(), a.inputs.end());
    const bool b_within = std::includes(a.inputs.begin(), a.inputs.end(), b.inputs.begin(), b.inputs.end());
    if (!a_within && !b_within) return std::nullopt;
    const std::set<std::string>& wider = a_within ? b.inputs : a.inputs;
    const std::set<std::string>& narrower = a_within ? a.inputs : b.inputs;

    std::vector<std::string> shared(narrower.begin(), narrower.end());
    std::vector<std::string> extra;
    for (const std::string& pin : wider)
        if (!narrower.count(pin)) extra.push_back(pin);
    if (extra.size() > max_tied_pins)
        throw MatchError(fmt::format("{}:{}: {} has {} input pins that {} lacks ({}), more than the {} that can be "
                                     "tied", a_within ? b.file : a.file, a_within ? b.line : a.line,
                                     a_within ? b.name : a.name, extra.size(), a_within ? a.name : b.name,
                                     fmt::join(extra, ", "), max_tied_pins));

    for (const unsigned assignment : rows_fewest_high(extra.size())) {
        std::map<std::string, bool> ties;
        for (std::size_t k = 0; k < extra.size(); ++k) ties[extra[k]] = (assignment >> k) & 1U;
        if (equal_under(a, b, shared, ties)) return ties;
    }
    return std::nullopt;
}

// ---------------------------------------------------------------------------
// Drive ranking
// ---------------------------------------------------------------------------
// Distance between two drives as the ratio high / low; low 0 is infinite
struct Ratio {
    long long high = 1, low = 1;
};

Ratio distance(int own, int other)
{
    if (own == other) return {1, 1};
    if (own == 0 || other == 0) return {1, 0};
    return {std::max(own, other), std::min(own, other)};
}

bool nearer(const Ratio& a, const Ratio& b)
{
    return a.high * b.low < b.high * a.low;
}

struct Candidate {
    const LibertyCell* cell = nullptr;
    std::map<std::string, bool> ties;
    std::optional<int> drive;
};

bool ranks_before(const Candidate& a, const Candidate& b, const std::optional<int>& own)
{
    if (a.ties.size() != b.ties.size()) return a.ties.size() < b.ties.size();
    if (a.drive.has_value() != b.drive.has_value()) return a.drive.has_value();
    if (a.drive && b.drive) {
        if (own) {
            const Ratio to_a = distance(*own, *a.drive);
            const Ratio to_b = distance(*own, *b.drive);
            if (nearer(to_a, to_b)) return true;
            if (nearer(to_b, to_a)) return false;
        }
        if (*a.drive != *b.drive) return *a.drive < *b.drive;
    }
    if (a.cell->name.size() != b.cell->name.size()) return a.cell->name.size() < b.cell->name.size();
    return a.cell->name < b.cell->name;
}

MatchKind kind_of(const Shape& shape)
{
    if (shape.flip_flop) return MatchKind::FlipFlop;
    for (const auto& [name, output] : shape.outputs)
        if (output.three_state) return MatchKind::ThreeState;
    return MatchKind::Function;
}

}  // namespace

// ---------------------------------------------------------------------------
// Matching
// ---------------------------------------------------------------------------
std::optional<int> drive_of(const std::string& cell_name)
{
    const std::size_t underscore = cell_name.rfind('_');
    if (underscore == std::string::npos) return std::nullopt;
    const std::string digits = cell_name.substr(underscore + 1);
    if (digits.empty() || digits.size() > 6) return std::nullopt;
    if (!std::all_of(digits.begin(), digits.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        return std::nullopt;
    return std::stoi(digits);
}

std::optional<std::map<std::string, bool>> match_cells(const LibertyCell& cell, const std::string& cell_file,
                                                       const LibertyCell& other, const std::string& other_file)
{
    return compare(shape_of(cell, cell_file), shape_of(other, other_file));
}

Counterpart find_counterpart(const LibertyLibrary& own, const std::string& cell_name, const LibertyLibrary& other)
{
    const LibertyCell& cell = own.cell(cell_name);
    const Shape shape = shape_of(cell, own.path);
    if (!shape.not_plain.empty())
        throw MatchError(fmt::format("{}:{}: {} cannot be matched by function, because {}", own.path, cell.line,
                                     cell.name, shape.not_plain));

    // every cell of the other library is read, so a garbled one fails whatever this cell is
    std::vector<Candidate> found;
    for (const auto& [name, candidate] : other.cells) {
        const Shape twin = shape_of(candidate, other.path);
        if (auto ties = compare(shape, twin)) found.push_back({&candidate, *ties, drive_of(name)});
    }

    Counterpart counterpart;
    counterpart.cell = cell.name;
    if (found.empty()) return counterpart;

    const std::optional<int> own_drive = drive_of(cell.name);
    const Candidate& best = *std::min_element(found.begin(), found.end(), [&](const Candidate& a, const Candidate& b) {
        return ranks_before(a, b, own_drive);
    });
    counterpart.name = best.cell->name;
    counterpart.ties = best.ties;
    counterpart.kind = kind_of(shape);
    return counterpart;
}

Counterpart pair_counterpart(const LibertyLibrary& own, const KitCell& stated, const LibertyLibrary& other,
                             const Kit& other_kit)
{
    const Counterpart found = find_counterpart(own, stated.name, other);
    if (stated.counterpart.empty() || stated.counterpart == found.name || !other.cells.count(stated.counterpart))
        return found;

    const bool named_back = std::any_of(other_kit.cells.begin(), other_kit.cells.end(), [&](const KitCell& cell) {
        return cell.name == stated.counterpart && cell.counterpart == stated.name;
    });
    if (!named_back || find_counterpart(other, stated.counterpart, own).name != stated.name) return found;

    const auto ties = match_cells(own.cell(stated.name), own.path, other.cell(stated.counterpart), other.path);
    if (!ties) return found;
    Counterpart pair = found;
    pair.name = stated.counterpart;
    pair.ties = *ties;
    pair.kind = kind_of(shape_of(own.cell(stated.name), own.path));
    pair.matched_from = stated.counterpart;
    return pair;
}

// ---------------------------------------------------------------------------
// Text and the kit description
// ---------------------------------------------------------------------------
std::string match_text(const Counterpart& counterpart, const std::string& other_library)
{
    const std::string from = counterpart.matched_from.empty() ? "" : ", matched from " + counterpart.matched_from;
    switch (counterpart.kind) {
    case MatchKind::Function:   return "same function" + from;
    case MatchKind::ThreeState: return "same function and three_state" + from;
    case MatchKind::FlipFlop:   return "same next_state and clocked_on" + from;
    case MatchKind::None:       break;
    }
    return fmt::format("no cell of {} has its function", other_library);
}

std::string ties_text(const std::map<std::string, bool>& ties)
{
    std::string text;
    for (const auto& [pin, high] : ties) text += fmt::format("{}{}={}", text.empty() ? "" : " ", pin, high ? 1 : 0);
    return text;
}

std::string counterpart_problem(const Kit& kit, const KitCell& stated, const Counterpart& found,
                                const std::string& other_library)
{
    const std::string where = stated.line > 0 ? fmt::format("{}:{}", kit.source_file, stated.line) : kit.source_file;
    auto ties = [](const std::map<std::string, bool>& levels) {
        return levels.empty() ? std::string("none") : ties_text(levels);
    };

    if (found.name.empty()) {
        if (!stated.counterpart.empty())
            return fmt::format("{}: {} states counterpart {}, but no cell of {} has its function", where, stated.name,
                               stated.counterpart, other_library);
        if (!stated.ties.empty())
            return fmt::format("{}: {} states ties {} but has no counterpart", where, stated.name, ties(stated.ties));
        return "";
    }
    const std::string with = found.ties.empty() ? "" : " with " + ties_text(found.ties);
    if (stated.counterpart.empty())
        return fmt::format("{}: {} states no counterpart ({}), but {} of {} matches it{}", where, stated.name,
                           stated.no_counterpart, found.name, other_library, with);
    if (stated.counterpart != found.name)
        return fmt::format("{}: {} states counterpart {}, but the nearest match in {} is {}{}", where, stated.name,
                           stated.counterpart, other_library, found.name, with);
    if (stated.ties != found.ties)
        return fmt::format("{}: {} states ties {} for {}, but the match needs {}", where, stated.name,
                           ties(stated.ties), found.name, ties(found.ties));
    return "";
}

}  // namespace tact
